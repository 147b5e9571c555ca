# ============================================================================
# handcheck.test   Liberty slopes of brk_c2_x1 against its output stage
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_handcheck_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set cell      brk_c2_x1
set related   a
set output    q
set library   [file join $root lib brenk_typ_1p20V_25C.lib]
set schematic [file join $root cdl $cell.cdl]
set deck      [file join $root tests cases handcheck_stage.sp]
set kit       ihp-sg13g2
set kitRoot   [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set edges {cell_rise rise_transition cell_fall fall_transition}

# Slopes are taken between the two largest loads at the fastest input
# slew, where the output stage alone sets them and the cell's internal
# delay cancels. Each must lie within 10 % of the table's. The stage alone
# comes within 2 % of the extracted cell, whose slower drive of the stage's
# gate it leaves out, and the characteriser holds each point to 1 %. A
# table holding the other edge's data is 20 % to 37 % off and one scaled by
# 2 is 50 % or 100 % off, so 10 % lies halfway to the nearest fault.
set tolerance 0.10
set agreement 0.02

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc is_number {value} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value
}

# ----------------------------------------------------------------------------
# Output stage from the CDL
# ----------------------------------------------------------------------------

# MOS cards as {name drain gate source bulk model parameters}
proc mos_cards {path cell} {
    set text [string map {"\r" ""} [contents $path]]
    regsub -all {\n\+} $text " " text
    set cards {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} continue
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match m* $first]} {
            if {[llength $words] < 6} {
                error "short MOS card in $path: $line"
            }
            lappend cards [list [lindex $words 0] {*}[lrange $words 1 5] [lrange $words 6 end]]
        }
    }
    if {![llength $cards]} {
        error "$path has no MOS card in subcircuit $cell"
    }
    return $cards
}

# One inverter on the output, drains turned to it
proc output_stage {path cell output} {
    set stage {}
    set gates {}
    foreach card [mos_cards $path $cell] {
        lassign $card name drain gate source bulk model parameters
        if {[string equal -nocase $source $output]} {
            lassign [list $source $drain] drain source
        }
        if {![string equal -nocase $drain $output]} continue
        switch -glob -- [string tolower $model] {
            *pmos {set rail VDD}
            *nmos {set rail VSS}
            default {error "$name on $output has model $model, neither pmos nor nmos"}
        }
        if {![string equal -nocase $source $rail] || ![string equal -nocase $bulk $rail]} {
            error "$name on $output does not lie between $output and $rail"
        }
        lappend gates [string tolower $gate]
        lappend stage [list $name $drain $gate $rail $rail $model $parameters]
    }
    set rails [lsort -unique [lmap device $stage {lindex $device 3}]]
    if {$rails ne {VDD VSS}} {
        error "the devices on $output do not pull both ways"
    }
    if {[llength [lsort -unique $gates]] != 1} {
        error "the devices on $output have more than one gate net: [lsort -unique $gates]"
    }
    return $stage
}

# stage.spice for the deck: gate on in, drain on out
proc stage_netlist {stage} {
    set lines [list ".subckt stage in out VDD VSS"]
    foreach device $stage {
        lassign $device name - - rail - model parameters
        lappend lines "X$name out in $rail $rail $model [join $parameters]"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

proc liberty_text {path} {
    set text [contents $path]
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\r?\n} $text " " text
    return $text
}

# Groups of one kind, outermost first, as {name body}
proc groups {text kind} {
    set found {}
    set start 0
    set pattern "(?:^|\[\\s;\{\])$kind\\s*\\(\\s*\"?(\[^\")\]*)\"?\\s*\\)\\s*\\\{"
    while {[regexp -indices -start $start $pattern $text match name]} {
        set at [lindex $match 1]
        set open $at
        set depth 1
        while {$depth} {
            if {![regexp -indices -start [expr {$at + 1}] {[{}]} $text brace]} {
                error "group $kind ([string range $text {*}$name]) is not closed"
            }
            set at [lindex $brace 0]
            incr depth [expr {[string index $text $at] eq "\{" ? 1 : -1}]
        }
        lappend found [list [string range $text {*}$name] \
                           [string range $text [expr {$open + 1}] [expr {$at - 1}]]]
        set start [expr {$at + 1}]
    }
    return $found
}

proc one_group {text kind name} {
    set found {}
    foreach group [groups $text $kind] {
        if {[lindex $group 0] eq $name} {
            lappend found [lindex $group 1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] groups $kind ($name), expected 1"
    }
    return [lindex $found 0]
}

proc attribute {text name} {
    if {![regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $text -> value]} {
        error "no attribute $name"
    }
    return $value
}

# A complex attribute such as values or index_1, one list per quoted string
proc rows {text name} {
    set pattern "(?:^|\[\\s;\])$name\\s*\\((\[^)\]*)\\)\\s*;"
    if {[llength [regexp -all -inline $pattern $text]] != 2} {
        error "no single $name attribute"
    }
    regexp $pattern $text -> inside
    if {[regsub -all {"[^"]*"} $inside "" rest] == 0 || ![regexp {^[\s,]*$} $rest]} {
        error "$name is not a list of quoted strings: $inside"
    }
    set rows {}
    foreach {- quoted} [regexp -all -inline {"([^"]*)"} $inside] {
        set row {}
        foreach word [split $quoted ,] {
            set word [string trim $word]
            if {![is_number $word]} {
                error "$name holds \"$word\", which is not a number"
            }
            lappend row $word
        }
        lappend rows $row
    }
    return $rows
}

# The tables of one arc as kind -> {index_1 index_2 values}. The indices
# come from the table, or else from its template.
proc arc_tables {path cell related output kinds} {
    set text  [liberty_text $path]
    set libraries [groups $text library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, expected 1"
    }
    set body  [lindex $libraries 0 1]
    set pin   [one_group [one_group $body cell $cell] pin $output]
    set found {}
    foreach group [groups $pin timing] {
        if {[attribute [lindex $group 1] related_pin] eq $related} {
            lappend found [lindex $group 1]
        }
    }
    if {[llength $found] != 1} {
        error "$cell pin $output has [llength $found] timing groups from $related, expected 1"
    }
    set tables {}
    foreach kind $kinds {
        set matches [groups [lindex $found 0] $kind]
        if {[llength $matches] != 1} {
            error "$cell $related to $output has [llength $matches] $kind tables, expected 1"
        }
        lassign [lindex $matches 0] template table
        set table [dict create values [rows $table values]]
        foreach index {index_1 index_2} {
            if {[regexp "(?:^|\[\\s;\])$index\\s*\\(" $table]} {
                dict set table $index [lindex [rows $table $index] 0]
            } else {
                dict set table $index \
                    [lindex [rows [one_group $body lu_table_template $template] $index] 0]
            }
        }
        set values [dict get $table values]
        set width  [llength [dict get $table index_2]]
        if {[llength $values] != [llength [dict get $table index_1]]
                || [llength [lsort -unique [lmap row $values {llength $row}]]] != 1
                || [llength [lindex $values 0]] != $width} {
            error "$kind is not [llength [dict get $table index_1]] by $width"
        }
        dict set tables $kind $table
    }
    return $tables
}

proc library_corner {path} {
    set text [liberty_text $path]
    list [attribute $text nom_voltage] [attribute $text nom_temperature]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Result lines of the deck. An ngspice error, a failed measurement, a run
# stopped at the point limit or a result line out of form fails the log.
proc read_log {text} {
    set sizes {handcheck_supply 1 handcheck_tran 5 handcheck_dc 3 handcheck_end 0}
    set result [dict create tran {} dc {}]
    set ended 0
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp -nocase {failed|aborted|interrupted|^\s*error} $line]} {
            error "ngspice, line $lineNumber: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        if {![string match handcheck_* [lindex $words 0]]} continue
        if {$ended} {
            error "line $lineNumber follows handcheck_end: $line"
        }
        set kind [lindex $words 0]
        set fields [lrange $words 1 end]
        if {![dict exists $sizes $kind] || [llength $fields] != [dict get $sizes $kind]} {
            error "line $lineNumber is not understood: $line"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "line $lineNumber has a value that is not a number: $line"
            }
        }
        switch -- $kind {
            handcheck_supply {dict set result supply [lindex $fields 0]}
            handcheck_tran   {dict set result tran [lindex $fields 0] [lrange $fields 1 end]}
            handcheck_dc     {dict lappend result dc $fields}
            handcheck_end    {set ended 1}
        }
    }
    if {!$ended} {
        error "log has no handcheck_end line"
    }
    if {![dict exists $result supply] || [dict size [dict get $result tran]] != 2} {
        error "log lacks the supply or one of the two transients"
    }
    return $result
}

proc run_deck {} {
    global kit kitRoot deck schematic cell output scratch
    set init [file join $kitRoot $kit libs.tech ngspice .spiceinit]
    foreach path [list $init $deck $schematic] {
        if {![file readable $path]} {
            error "$path cannot be read"
        }
    }
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }

    set folder [file join $scratch stage]
    file mkdir $folder
    file copy -force $init $deck $folder
    spill [file join $folder stage.spice] [stage_netlist [output_stage $schematic $cell $output]]

    # ngspice reads .spiceinit and the included stage from its working folder
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    set code [catch {
        exec env PDK=$kit PDK_ROOT=$kitRoot OMP_NUM_THREADS=1 \
            {*}$program -b [file tail $deck] 2>@1
    } log]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    spill [file join $folder handcheck_stage.log] $log
    if {$code} {
        error "ngspice failed (log in $folder): [lindex [split $log \n] end]"
    }
    puts [format "timing: handcheck ngspice run, %.1f s" $seconds]
    read_log $log
}

# ----------------------------------------------------------------------------
# Slopes
# ----------------------------------------------------------------------------

# Output current against output voltage for one gate level, the sign turned
# so that the stage's own drive is positive
proc curve {dc gate sign} {
    set points {}
    foreach point $dc {
        lassign $point level drain current
        if {abs($level - $gate) < 1e-6} {
            lappend points [list $drain [expr {$sign * $current}]]
        }
    }
    if {[llength $points] < 2} {
        error "the DC sweep has no curve at gate $gate V"
    }
    lsort -real -index 0 $points
}

proc current_at {curve volts} {
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        lassign $low v0 i0
        lassign $high v1 i1
        if {$volts >= $v0 && $volts <= $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
        }
    }
    error "$volts V lies outside the DC sweep"
}

# Time per unit load for the output to cross from one level to another, as
# the integral of dV / I in ns/pF, with the gate held at its rail. The
# integral is used in place of the constant-current figure (VDD/2 or
# 0.6 VDD over the current at VDD/2), because that figure is 3 % to 11 %
# off here and would use up most of the margin to a swapped table. The
# current falls by 13 % to 18 % across the delay swing and by more than a
# third across the slew swing.
proc charge_time {curve from to} {
    set ohms 0.0
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        set v0 [expr {max([lindex $low 0], $from)}]
        set v1 [expr {min([lindex $high 0], $to)}]
        if {$v1 <= $v0} continue
        set i0 [current_at $curve $v0]
        set i1 [current_at $curve $v1]
        if {$i0 <= 0 || $i1 <= 0} {
            error "the stage gives no drive between $v0 V and $v1 V"
        }
        set ohms [expr {$ohms + ($v1 - $v0) * (1.0 / $i0 + 1.0 / $i1) / 2}]
    }
    expr {$ohms / 1000.0}
}

# Slopes from the DC currents
proc hand_slopes {simulation} {
    set vdd  [dict get $simulation supply]
    set dc   [dict get $simulation dc]
    set up   [curve $dc 0 1]
    set down [curve $dc $vdd -1]
    dict create \
        cell_rise       [charge_time $up   0                    [expr {0.5 * $vdd}]] \
        rise_transition [charge_time $up   [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]] \
        cell_fall       [charge_time $down [expr {0.5 * $vdd}] $vdd] \
        fall_transition [charge_time $down [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]
}

# Slopes from the two transients, and their loads in pF
proc stage_slopes {simulation} {
    set runs [dict get $simulation tran]
    lassign [lsort -real [dict keys $runs]] small large
    set slopes {}

    # in the order of the deck's fields
    set fields {cell_rise rise_transition cell_fall fall_transition}
    foreach kind $fields first [dict get $runs $small] second [dict get $runs $large] {
        dict set slopes $kind [expr {($second - $first) * 1e9 / (($large - $small) * 1e12)}]
    }
    list $slopes [expr {$small * 1e12}] [expr {$large * 1e12}]
}

proc column {index load} {
    set found [lsearch -all -exact [lmap value $index {expr {abs($value - $load) < 1e-6}}] 1]
    if {[llength $found] != 1} {
        error "load $load pF is not in the index ($index)"
    }
    return $found
}

# Table slopes at the fastest input slew
proc table_slopes {tables small large} {
    set slopes {}
    dict for {kind table} $tables {
        set slews [dict get $table index_1]
        set row   [lsearch -exact $slews [lindex [lsort -real $slews] 0]]
        set first [column [dict get $table index_2] $small]
        set last  [column [dict get $table index_2] $large]
        set line  [lindex [dict get $table values] $row]
        dict set slopes $kind [expr {([lindex $line $last] - [lindex $line $first]) / ($large - $small)}]
    }
    return $slopes
}

# Slopes off by more than the tolerance
proc misfits {found expected tolerance} {
    set off {}
    foreach kind $::edges {
        set have [dict get $found $kind]
        set want [dict get $expected $kind]
        if {abs($have / $want - 1) > $tolerance} {
            lappend off [format "%s %.3f ns/pF, expected %.3f ns/pF" $kind $have $want]
        }
    }
    return $off
}

proc misfit_kinds {args} {
    lmap line [misfits {*}$args] {lindex $line 0}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Run, tables and slopes on first use, printed for the log
proc figures {} {
    global figures
    if {[info exists figures]} {
        return $figures
    }
    set simulation [run_deck]
    lassign [stage_slopes $simulation] stage small large
    set hand   [hand_slopes $simulation]
    set tables [arc_tables $::library $::cell $::related $::output $::edges]
    set table  [table_slopes $tables $small $large]

    set vdd  [dict get $simulation supply]
    set dc   [dict get $simulation dc]
    set up   [current_at [curve $dc 0 1] [expr {0.5 * $vdd}]]
    set down [current_at [curve $dc $vdd -1] [expr {0.5 * $vdd}]]
    puts [format "stage current at VDD/2: pull-up %.1f uA, pull-down %.1f uA" \
              [expr {$up * 1e6}] [expr {$down * 1e6}]]
    set rUp   [expr {0.5 * $vdd / $up / 1000}]
    set rDown [expr {0.5 * $vdd / $down / 1000}]
    set constant [dict create cell_rise $rUp rise_transition [expr {1.2 * $rUp}] \
                      cell_fall $rDown fall_transition [expr {1.2 * $rDown}]]
    puts [format "VDD/2 over I: pull-up %.3f kohm, pull-down %.3f kohm" $rUp $rDown]
    puts [format "slopes from %g pF to %g pF, ns/pF" $small $large]
    puts [format "%-16s %9s %9s %9s %9s %11s %11s" \
              kind constant hand stage table table/hand table/stage]
    foreach kind $::edges {
        lassign [lmap slopes [list $constant $hand $stage $table] {dict get $slopes $kind}] \
            estimate integral transient committed
        puts [format "%-16s %9.3f %9.3f %9.3f %9.3f %11.3f %11.3f" $kind \
                  $estimate $integral $transient $committed \
                  [expr {$committed / $integral}] [expr {$committed / $transient}]]
    }

    set figures [dict create simulation $simulation tables $tables \
                     small $small large $large hand $hand stage $stage table $table]
    return $figures
}

proc figure {name} {
    dict get [figures] $name
}

# Tables with rise and fall exchanged, or one table scaled
proc swapped {tables} {
    dict create \
        cell_rise       [dict get $tables cell_fall] \
        rise_transition [dict get $tables fall_transition] \
        cell_fall       [dict get $tables cell_rise] \
        fall_transition [dict get $tables rise_transition]
}

proc scaled {tables kind factor} {
    set values [lmap row [dict get $tables $kind values] {
        lmap value $row {expr {$value * $factor}}
    }]
    dict set tables $kind values $values
    return $tables
}

proc slopes_of {tables} {
    table_slopes $tables [figure small] [figure large]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test handcheck-1.1 {the output stage of the CDL is one inverter on q} -body {
    lmap device [output_stage $schematic $cell $output] {lindex $device 0}
} -result {MPo MNo}

test handcheck-1.2 {the deck runs at the corner of the typical Liberty} -body {
    set text [contents $deck]
    regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $text -> vdd
    regexp -line {^\.temp\s+(\S+)} $text -> temperature
    list $vdd $temperature [dict get [figure simulation] supply] {*}[library_corner $library]
} -result {1.2 25 1.2 1.2 25}

test handcheck-1.3 {the loads of the transients are the two largest of the grid} -body {
    set index [dict get [figure tables] cell_rise index_2]
    list [figure small] [figure large] {*}[lrange [lsort -real $index] end-1 end]
} -result {0.18 0.3 0.18 0.3}

test handcheck-1.4 {a stage with a second gate net is refused} -setup {
    set path [file join $scratch split_gate.cdl]
    spill $path [string map {"MNo q x VSS" "MNo q qi VSS"} [contents $schematic]]
} -body {
    output_stage $path $cell $output
} -returnCodes error -result {the devices on q have more than one gate net: qi x}

test handcheck-1.5 {a log stopped at the point limit is refused} -body {
    read_log "handcheck_supply 1.2\ntran simulation interrupted\nhandcheck_end"
} -returnCodes error -result {ngspice, line 2: tran simulation interrupted}

test handcheck-1.6 {a log without its last line is refused} -body {
    read_log "handcheck_supply 1.2\nhandcheck_tran 1.8E-13 1 2 3 4"
} -returnCodes error -result {log has no handcheck_end line}

# ----------------------------------------------------------------------------
# Slopes of the committed tables
# ----------------------------------------------------------------------------

test handcheck-2.1 {the table slopes follow the stage's DC current} -body {
    misfits [figure table] [figure hand] $tolerance
} -result {}

test handcheck-2.2 {the table slopes follow the stage's transient} -body {
    misfits [figure table] [figure stage] $tolerance
} -result {}

test handcheck-2.3 {the DC current and the transient agree} -body {
    misfits [figure stage] [figure hand] $agreement
} -result {}

# ----------------------------------------------------------------------------
# Faults on copies of the tables
# ----------------------------------------------------------------------------

test handcheck-3.1 {rise and fall tables exchanged fail every slope} -body {
    set slopes [slopes_of [swapped [figure tables]]]
    list [misfit_kinds $slopes [figure hand] $tolerance] \
        [misfit_kinds $slopes [figure stage] $tolerance]
} -result {{cell_rise rise_transition cell_fall fall_transition} {cell_rise rise_transition cell_fall fall_transition}}

test handcheck-3.2 {each table scaled by 2 or by one half fails alone} -body {
    set caught {}
    foreach reference {hand stage} {
        foreach factor {2 0.5} {
            foreach kind $edges {
                set slopes [slopes_of [scaled [figure tables] $kind $factor]]
                lappend caught [misfit_kinds $slopes [figure $reference] $tolerance]
            }
        }
    }
    return $caught
} -result [lrepeat 4 {*}$edges]

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
