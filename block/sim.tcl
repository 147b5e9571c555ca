# ============================================================================
# sim.tcl   Icarus run of the micropipeline testbench on a netlist
# ============================================================================

package require Tcl 8.6

namespace eval ::blocksim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root tcl brenk files.tcl]

    # Every cell output follows its inputs after this many ns. The kit's
    # own Verilog has zero delays, and Icarus refuses the specify blocks of
    # several of its models, so the kit cells are modelled from the
    # Liberty functions instead.
    variable unit 0.01
}

proc ::blocksim::fail {message} {
    return -code error -errorcode {BRENK} "blocksim: $message"
}

proc ::blocksim::read_file {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------------

# Kit cells from the Liberty functions, through Yosys
proc ::blocksim::kit_models {liberty dir} {
    if {![file isfile $liberty]} {
        fail "no kit Liberty at $liberty"
    }
    set out [file join $dir kit_cells.v]
    file delete $out
    if {[catch {exec yosys -q -p "read_liberty -ignore_miss_func $liberty;\
            write_verilog -noattr $out" 2>@1} message]} {
        fail "yosys could not model the kit cells: $message"
    }
    if {![file exists $out] || [file size $out] == 0} {
        fail "yosys wrote no kit models"
    }
    return $out
}

# Ports of every module as a dict, module -> list of {direction name}
proc ::blocksim::ports {text where} {
    set modules [dict create]
    set text [regsub -all {//[^\n]*} $text {}]
    set starts [regexp -all -inline -indices {\ymodule\s+(\w+)\s*\(([^)]*)\)\s*;} $text]
    if {[llength $starts] / 3 != [regexp -all {\ymodule\y} $text]} {
        fail "$where: a module header could not be read"
    }
    foreach {whole nameRange headerRange} $starts {
        set name [string range $text {*}$nameRange]
        set header [string range $text {*}$headerRange]
        set from [expr {[lindex $whole 1] + 1}]
        set to [string first endmodule $text $from]
        if {$to < 0} {
            fail "$where: $name has no endmodule"
        }
        set body [string range $text $from [expr {$to - 1}]]
        set order [lmap port [split $header ,] {string trim $port}]
        if {$order eq {{}}} {
            set order {}
        }
        set direction [dict create]
        foreach {- kind names} [regexp -all -inline \
                                    {(?n)^\s*(input|output|inout)\s+([^;]*);} $body] {
            if {[regexp {\[} $names]} {
                fail "$where: $name has a bus port, which the wrapper does not handle"
            }
            foreach port [split $names ,] {
                dict set direction [string trim $port] $kind
            }
        }
        set list {}
        foreach port $order {
            if {![dict exists $direction $port]} {
                fail "$where: port $port of $name has no direction"
            }
            lappend list [list [dict get $direction $port] $port]
        }
        dict set modules $name $list
    }
    return $modules
}

# Each module renamed NAME__cell, under a wrapper NAME whose outputs follow
# the cell's after one unit
proc ::blocksim::delayed {paths out unit} {
    set lines [list "`timescale 1ns/1ps" ""]
    foreach path $paths {
        set text [read_file $path]
        set modules [ports $text $path]
        if {![dict size $modules]} {
            fail "$path holds no module"
        }
        set renamed [regsub -all {\ymodule\s+(\w+)} $text {module \1__cell}]
        lappend lines "// ----- $path" $renamed

        dict for {name list} $modules {
            set names [lmap port $list {lindex $port 1}]
            lappend lines "module $name ([join $names {, }]);"
            set links {}
            set assigns {}
            foreach port $list {
                lassign $port kind port
                lappend lines "  $kind $port;"
                if {$kind eq "output"} {
                    lappend lines "  wire ${port}__cell;"
                    lappend links ".$port\(${port}__cell\)"
                    lappend assigns "  assign #$unit $port = ${port}__cell;"
                } else {
                    lappend links ".$port\($port\)"
                }
            }
            lappend lines "  ${name}__cell body ([join $links {, }]);"
            lappend lines {*}$assigns "endmodule" ""
        }
    }
    ::brenk::files::write $out [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Compiles and runs the testbench on NETLIST in DIR. Returns a dict of the
# summary line's figures and the verdict, or fails where the run cannot be
# judged.
proc ::blocksim::run {netlist dir args} {
    variable root
    variable unit

    set options [dict merge [dict create \
        -liberty [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                      ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        -models [glob -nocomplain [file join $root verilog *.v]] \
        -testbench [file join $root tests micropipe_tb.v] \
        -defines {}] $args]

    if {![file isfile $netlist]} {
        fail "no netlist at $netlist"
    }
    if {![llength [dict get $options -models]]} {
        fail "no Brenk models"
    }
    foreach command {yosys iverilog vvp} {
        if {[auto_execok $command] eq ""} {
            fail "missing tool: $command"
        }
    }
    file mkdir $dir

    set kit [kit_models [dict get $options -liberty] $dir]
    set cells [delayed [concat [list $kit] [dict get $options -models]] \
                   [file join $dir cells.v] $unit]

    set defines [lmap define [dict get $options -defines] {string cat -P micropipe_tb. $define}]
    set program [file join $dir sim.vvp]
    file delete $program
    if {[catch {exec iverilog -g2012 -s micropipe_tb {*}$defines -o $program \
                    [dict get $options -testbench] $netlist $cells 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $program 2>@1} output]
    ::brenk::files::write [file join $dir sim.out] $output
    return [summary $output $status]
}

# The testbench's last two lines: the figures, then PASS or FAIL
proc ::blocksim::summary {output status} {
    set pattern {^tokens (\d+) (\d+) ties (\d+) to_g1 (\d+) to_g2 (\d+) overlaps (\d+) errors (\d+)$}
    set lines [lmap line [split [string trim $output] "\n"] {string trim $line}]
    set lines [lsearch -all -inline -not $lines {*$finish called*}]
    set matches [lsearch -all -regexp $lines $pattern]
    if {[llength $matches] != 1} {
        fail "no summary line in the simulation output (exit status $status)"
    }
    set index [lindex $matches 0]
    regexp $pattern [lindex $lines $index] -> got1 got2 ties g1 g2 overlaps errors
    set verdict [lindex $lines [expr {$index + 1}]]
    if {$verdict ni {PASS FAIL}} {
        fail "no verdict after the summary line (exit status $status)"
    }
    if {$status != 0} {
        fail "vvp exited with status $status"
    }
    set failures [lsearch -all -inline $lines {FAIL *}]
    return [dict create verdict $verdict tokens [list $got1 $got2] ties $ties \
                to_g1 $g1 to_g2 $g2 overlaps $overlaps errors $errors failures $failures]
}

# Whether a run passed and carried at least COUNT tokens of each client
proc ::blocksim::enough {result count} {
    lassign [dict get $result tokens] first second
    expr {[dict get $result verdict] eq "PASS" && $first >= $count && $second >= $count}
}

# ----------------------------------------------------------------------------
# Latch enables
# ----------------------------------------------------------------------------

# Instances of a flat netlist as a list of {cell instance {pin net ...}}
proc ::blocksim::instances {text} {
    set text [regsub -all {//[^\n]*} $text {}]
    set found {}
    foreach {- cell instance body} [regexp -all -inline \
            {(\w+)\s+(\\?[^\s(]+)\s*\(\s*(\.[^;]*)\)\s*;} $text] {
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()\s]*)\s*\)} $body] {
            lappend pins $pin $net
        }
        lappend found [list $cell $instance $pins]
    }
    return $found
}

# Every pin on the nets lt1 to lt4 that is not the enable inverter's
# output or a latch's GATE. A cell inserted on such a net shows as a pin
# of another kind.
proc ::blocksim::lt_strays {netlist} {
    set text [read_file $netlist]
    set strays {}
    set seen [dict create]
    foreach entry [instances $text] {
        lassign $entry cell instance pins
        foreach {pin net} $pins {
            if {![regexp {^lt[1-4]$} $net]} continue
            dict incr seen $net
            if {($instance eq "u_$net" && [string match sg13g2_inv_* $cell] && $pin eq "Y")
                    || ([string match sg13g2_dlhq_* $cell] && $pin eq "GATE")} {
                continue
            }
            lappend strays "$instance.$pin on $net"
        }
    }
    foreach net {lt1 lt2 lt3 lt4} {
        if {![dict exists $seen $net]} {
            fail "$netlist has no net $net"
        }
    }
    return $strays
}
