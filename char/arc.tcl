# ============================================================================
# arc.tcl   One delay arc over the Liberty grid in ngspice
# ============================================================================

package require Tcl 8.6

if {[info commands ::brenk::table::corner] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tcl brenk table.tcl]
}
if {[info commands ::brenk::files::write] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tcl brenk files.tcl]
}

namespace eval ::brenk::char {
    variable kit ihp-sg13g2

    # Stimulus timing, s. Side inputs move one after another, sideGap
    # apart and in the order their arc gives, from sideStart. The related
    # edge comes at edgeStart, or sideGap later for each further side move.
    variable sideStart   0.1e-9
    variable sideGap     0.5e-9
    variable edgeStart   1.0e-9
    variable settleBase  2.0e-9
    variable settlePerF  2.0e4

    # A step limit of the transient's length over 400, with ngspice's
    # truncation error control tightened below, keeps every delay and slew
    # of the first arc of each built cell within 0.70 of 1 % or 1 ps of a
    # run at 5000 steps, at both corners (make char-bench). The fixed step
    # alone needs more than 600 steps for the fast grant edge of
    # brk_mutex2_x1 under the slowest input ramp.
    variable steps 400
    variable tolerances {trtol=0.1 reltol=1e-4}

    # ngspice stops a transient after this many time points, and the log
    # reader then fails the run. At 400 steps a transient takes 415 to 503
    # points.
    variable pointLimit 800

    # Before the edge the output may stray from its start level by this
    # fraction of VDD, which allows for the side input's own switching. At
    # the end of each transient it must be as close to the other rail.
    variable holdFraction 0.1

    # Log lines that void a run: an ngspice error, a failed measurement, an
    # aborted transient or one stopped at the point limit
    variable errorLine {failed|aborted|interrupted|^\s*error}

    # Thresholds, fraction of VDD
    variable delayLevel 0.5
    variable slewLow    0.2
    variable slewHigh   0.8
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# CDL keeps MOS cards, while the kit's sg13_lv_nmos and sg13_lv_pmos are
# subcircuits in ngspice, so every M card becomes an X card of the same name
# with an X in front. Its w=0.64u style values need no change.
proc ::brenk::char::ngspice_netlist {text cell} {
    set joined {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $joined]} {
                error "netlist begins with a continuation line"
            }
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }

    set cards {}
    set ports {}
    set inside 0
    set found 0
    foreach line $joined {
        if {[regexp {^\s*(\*|$)} $line]} {
            lappend cards $line
            continue
        }
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set name [lindex $words 1]
                if {[string equal -nocase $name $cell]} {
                    if {$found} {
                        error "subcircuit $cell is defined twice"
                    }
                    set found 1
                    set inside 1
                    foreach word [lrange $words 2 end] {
                        if {[string match *=* $word]} break
                        lappend ports $word
                    }
                }
                lappend cards $line
            }
            .ends {
                set inside 0
                lappend cards $line
            }
            .param - .global - .include - .lib - .model - .end {
                lappend cards $line
            }
            .* {
                error "netlist card $first is not handled: $line"
            }
            m* {
                lappend cards "X$line"
            }
            x* {
                lappend cards [join [lsearch -all -inline -not -exact $words /] " "]
            }
            default {
                lappend cards $line
            }
        }
    }
    if {!$found} {
        error "netlist has no subcircuit $cell"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return [list $ports [join $cards "\n"]]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# A plain decimal or exponent number, as ngspice prints it. Tcl's own
# string is double would also take nan and inf.
proc ::brenk::char::is_number {value} {
    return [regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value]
}

proc ::brenk::char::spice_number {value} {
    return [format %.6g $value]
}

# Title, corner models and the cell's netlist: the first lines of a deck
proc ::brenk::char::deck_head {title corner netlistPath} {
    return [list "* $title" \
                ".lib cornerMOSlv.lib [dict get $corner mos]" \
                ".lib cornerHBT.lib [dict get $corner hbt]" \
                ".include $netlistPath" \
                ".temp [dict get $corner temp]" \
                ".options noinit" \
                ""]
}

# The cell's nets in port order, with VSS as node 0. Every name in NAMES
# must be a port.
proc ::brenk::char::dut_nets {cell ports names} {
    set nets {}
    set supplies {}
    foreach port $ports {
        set key [string tolower $port]
        if {$key eq "vdd"} {
            lappend nets vdd
            lappend supplies vdd
        } elseif {$key eq "vss"} {
            lappend nets 0
            lappend supplies vss
        } else {
            lappend nets $key
        }
    }
    if {[lsort $supplies] ne {vdd vss}} {
        error "$cell needs one VDD and one VSS port, has: $ports"
    }
    foreach name $names {
        if {[string tolower $name] ni $nets} {
            error "$cell has no port $name"
        }
    }
    return $nets
}

# arc holds cell, pin, edge, output, output_edge, start and side, where start
# gives every input's level at time 0 and side the levels it then moves to,
# one input after another in the side dict's order. The output must hold its
# level from sideGap after the last side move until the related edge.
proc ::brenk::char::deck {arc cornerName ports netlistPath} {
    variable sideStart
    variable sideGap
    variable edgeStart
    variable settleBase
    variable settlePerF
    variable steps
    variable tolerances
    variable pointLimit
    variable delayLevel
    variable slewLow
    variable slewHigh

    set slews  [::brenk::table::slews]
    set loads  [::brenk::table::loads]
    set corner [::brenk::table::corner $cornerName]
    set vdd    [dict get $corner vdd]
    dict with arc {}

    if {$edge ni {rise fall} || $output_edge ni {rise fall}} {
        error "edges are rise or fall"
    }
    if {![dict exists $start $pin]} {
        error "start levels lack the related pin $pin"
    }
    if {[dict get $start $pin] != ($edge eq "fall")} {
        error "pin $pin must start at [expr {$edge eq "fall"}] for a $edge edge"
    }
    if {[dict exists $side $pin]} {
        error "pin $pin is both related and side"
    }
    dict for {name level} [dict merge $start $side] {
        if {$level ni {0 1}} {
            error "pin $name has level $level, not 0 or 1"
        }
        if {![dict exists $start $name]} {
            error "side pin $name has no start level"
        }
    }

    set nets [dut_nets $cell $ports [list $output {*}[dict keys $start]]]

    # Side inputs that move, in the order the arc gives them
    set moves {}
    dict for {name level} $side {
        if {$level != [dict get $start $name]} {
            lappend moves $name
        }
    }
    set count [llength $moves]
    set edgeTime [expr {$edgeStart + max(0, $count - 1) * $sideGap}]
    set holdFrom [expr {$count ? $sideStart + $count * $sideGap : 0}]

    set half  [spice_number [expr {$delayLevel * $vdd}]]
    set low   [spice_number [expr {$slewLow * $vdd}]]
    set high  [spice_number [expr {$slewHigh * $vdd}]]
    set begin [spice_number $edgeTime]
    set fast  [spice_number [expr {[lindex $slews 0] * 1e-9 / ($slewHigh - $slewLow)}]]

    set lines [deck_head "$cell $pin $edge to $output $output_edge, $cornerName" \
                   $corner $netlistPath]
    lappend lines ".options $tolerances" ""

    lappend lines "* supply and load"
    lappend lines "Vvdd vdd 0 $vdd"
    lappend lines "Cload [string tolower $output] 0 1f"
    lappend lines "Xdut $nets $cell"
    lappend lines ""

    lappend lines "* inputs"
    dict for {name level} $start {
        set node [string tolower $name]
        set from [expr {$level ? $vdd : 0}]
        set to   [expr {$level ? 0 : $vdd}]
        set move [lsearch -exact $moves $name]
        if {$name eq $pin} {
            lappend lines "V$node $node 0 pulse($from $to $begin $fast $fast 1 2)"
        } elseif {$move >= 0} {
            set at [spice_number [expr {$sideStart + $move * $sideGap}]]
            lappend lines "V$node $node 0 pulse($from $to $at $fast $fast 1 2)"
        } else {
            lappend lines "V$node $node 0 $from"
        }
    }
    lappend lines ""

    # Every point is a fresh transient of the one parsed circuit. The plot
    # is destroyed after each, so a failed measurement leaves no old value.
    set related [string tolower $pin]
    set out     [string tolower $output]
    set first   [expr {$output_edge eq "rise" ? $low : $high}]
    set second  [expr {$output_edge eq "rise" ? $high : $low}]
    set extreme [expr {$output_edge eq "rise" ? "max" : "min"}]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "stop after $pointLimit"
    lappend lines "compose slews values [lmap value $slews {spice_number [expr {$value * 1e-9}]}]"
    lappend lines "compose loads values [lmap value $loads {spice_number [expr {$value * 1e-12}]}]"
    lappend lines "echo \"brk_grid [llength $slews] [llength $loads]\""
    lappend lines "let i = 0"
    lappend lines "while i < [llength $slews]"
    lappend lines "  let ramp = slews\[i\] / [spice_number [expr {$slewHigh - $slewLow}]]"
    lappend lines "  let j = 0"
    lappend lines "  while j < [llength $loads]"
    lappend lines "    let load = loads\[j\]"
    lappend lines "    let tstop = $begin + ramp + [spice_number $settleBase] + [spice_number $settlePerF] * load"
    lappend lines "    let tmax = tstop / $steps"
    lappend lines "    alter @v$related\[pulse\] = \[ [expr {$edge eq "rise" ? "0 $vdd" : "$vdd 0"}] $begin \$&ramp \$&ramp 1 2 \]"
    lappend lines "    alter cload \$&load"
    lappend lines "    tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines "    meas tran delay trig v($related) val=$half $edge=1 targ v($out) val=$half $output_edge=1"
    lappend lines "    meas tran transition trig v($out) val=$first $output_edge=1 targ v($out) val=$second $output_edge=1"
    lappend lines "    meas tran hold $extreme v($out) from=[spice_number $holdFrom] to=$begin"
    lappend lines "    let final = v($out)\[length(v($out)) - 1\]"
    lappend lines "    echo \"brk_point \$&i \$&j \$&delay \$&transition \$&hold \$&final\""
    lappend lines "    destroy all"
    lappend lines "    let j = j + 1"
    lappend lines "  end"
    lappend lines "  let i = i + 1"
    lappend lines "end"
    lappend lines "echo \"brk_end\""
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Reads the log of one deck into delay and transition tables (ns, one row per
# input slew). Any ngspice error, failed measurement, missing, repeated or
# unreadable point is an error, and so is an output that left its start level
# before the edge or did not reach the other rail.
proc ::brenk::char::read_log {text rows columns vdd outputEdge} {
    variable holdFraction

    set grid {}
    set points {}
    foreach record [records $text] {
        lassign $record lineNumber words line
        switch -- [lindex $words 0] {
            brk_grid {
                if {[llength $words] != 3 || ![string is digit -strict [lindex $words 1]]
                        || ![string is digit -strict [lindex $words 2]]} {
                    error "line $lineNumber is not a grid line: $line"
                }
                if {$grid ne ""} {
                    error "line $lineNumber repeats the grid"
                }
                set grid [lrange $words 1 2]
                if {$grid ne [list $rows $columns]} {
                    error "grid is [join $grid x], expected ${rows}x$columns"
                }
            }
            brk_point {
                if {$grid eq ""} {
                    error "line $lineNumber comes before the grid line"
                }
                if {[llength $words] != 7} {
                    error "line $lineNumber has [expr {[llength $words] - 1}] fields, expected 6: $line"
                }
                lassign $words - row column delay transition hold final
                foreach index [list $row $column] limit [list $rows $columns] {
                    if {![regexp {^(0|[1-9]\d*)$} $index] || $index >= $limit} {
                        error "line $lineNumber has a point outside the grid: $line"
                    }
                }
                foreach value [list $delay $transition $hold $final] {
                    if {![is_number $value]} {
                        error "line $lineNumber has a value that is not a number: $line"
                    }
                }
                if {$transition <= 0} {
                    error "line $lineNumber has a transition that is not positive: $line"
                }
                set stray [expr {$outputEdge eq "rise" ? $hold : $vdd - $hold}]
                if {$stray > $holdFraction * $vdd} {
                    error "point $row $column: output was at $hold V before the edge"
                }
                set short [expr {$outputEdge eq "rise" ? $vdd - $final : $final}]
                if {$short > $holdFraction * $vdd} {
                    error "point $row $column: output ended at $final V"
                }
                set key [list $row $column]
                if {[dict exists $points $key]} {
                    error "line $lineNumber repeats point $key"
                }
                dict set points $key [list $delay $transition]
            }
            default {
                error "line $lineNumber is not understood: $line"
            }
        }
    }

    if {$grid eq ""} {
        error "log has no grid line"
    }
    set delays {}
    set transitions {}
    for {set row 0} {$row < $rows} {incr row} {
        set delayRow {}
        set transitionRow {}
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $points [list $row $column]]} {
                error "point $row $column is missing"
            }
            lassign [dict get $points [list $row $column]] delay transition
            lappend delayRow      [format %.6g [expr {$delay * 1e9}]]
            lappend transitionRow [format %.6g [expr {$transition * 1e9}]]
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
    }
    return [list $delays $transitions]
}

# The deck's own result lines, as {lineNumber words line}. Any ngspice
# error, a transient stopped at the point limit, a line after brk_end or a
# missing brk_end fails the whole log.
proc ::brenk::char::records {text} {
    variable errorLine
    set records {}
    set ended 0
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp -nocase $errorLine $line]} {
            error "ngspice, line $lineNumber: [string trim $line]"
        }
        if {![string match brk_* [string trimleft $line]]} continue
        if {$ended} {
            error "line $lineNumber follows brk_end: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "brk_end"} {
            set ended 1
            continue
        }
        lappend records [list $lineNumber $words $line]
    }
    if {!$ended} {
        error "log has no brk_end line"
    }
    return $records
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Kit set-up and the cell's netlist in ngspice form, in a run folder.
# Returns the port order and the path of the converted netlist.
proc ::brenk::char::setup {cell netlist folder} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit $kit has no ngspice set-up at $init"
    }
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }

    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]

    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    lassign [ngspice_netlist $text $cell] ports cards

    set copy [file join $folder $cell.spice]
    set channel [open $copy w]
    puts $channel "* $cell for ngspice, from [file normalize $netlist]"
    puts $channel $cards
    close $channel
    return [list $ports [file normalize $copy]]
}

proc ::brenk::char::prepare {arc cornerName netlist folder} {
    lassign [setup [dict get $arc cell] $netlist $folder] ports copy
    set deckPath [file join $folder arc.cir]
    set channel [open $deckPath w]
    puts -nonewline $channel [deck $arc $cornerName $ports $copy]
    close $channel
    return $deckPath
}

# The first executable file of this name on PATH, or an empty string
proc ::brenk::char::program {name} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        set path [file join [expr {$folder eq "" ? "." : $folder}] $name]
        if {[file isfile $path] && [file executable $path]} {
            return [file normalize $path]
        }
    }
    return ""
}

# Runs every deck as its own ngspice process, at most LIMIT at a time (all
# at once when LIMIT is 0), and waits for each. Jobs are {name deckPath
# ...}; the log lands beside each deck. Returns per name either {ok log
# seconds} or {error message}. Nothing is timed out, because every deck
# bounds its own work by counts: the grid, ngspice's iteration limits and
# the point limit of each transient.
proc ::brenk::char::run_decks {jobs {limit 0}} {
    variable state
    variable queue
    variable ngspiceProgram

    if {![string is digit -strict $limit]} {
        error "the process limit \"$limit\" is not a count"
    }
    set ngspiceProgram [program ngspice]
    array unset state
    set queue $jobs
    while {[llength $queue] || [llength [array names state *,channel]]} {
        while {[llength $queue] && ($limit == 0
                || [llength [array names state *,channel]] < $limit)} {
            set queue [lassign $queue name deckPath]
            start $name $deckPath
        }
        if {[llength [array names state *,channel]]} {
            vwait ::brenk::char::state
        }
    }

    set results {}
    foreach {name deckPath} $jobs {
        lassign $state($name,result) status message
        if {$status eq "error"} {
            dict set results $name [list error $message]
        } else {
            dict set results $name [list ok $state($name,log) $state($name,seconds)]
        }
    }
    return $results
}

proc ::brenk::char::start {name deckPath} {
    variable kit
    variable state
    variable ngspiceProgram

    set state($name,deck) $deckPath
    if {$ngspiceProgram eq ""} {
        set state($name,result) [list error "ngspice did not start: ngspice is not on PATH"]
        return
    }

    # ngspice reads .spiceinit from its working folder. PDK and the thread
    # count are set for the child alone, through env, so that the caller's
    # own environment is left as it was.
    set here [pwd]
    cd [file dirname $deckPath]
    set code [catch {
        open |[list env PDK=$kit OMP_NUM_THREADS=1 $ngspiceProgram -b [file tail $deckPath] 2>@1] r
    } channel]
    cd $here
    if {$code} {
        set state($name,result) [list error "ngspice did not start: $channel"]
        return
    }
    fconfigure $channel -blocking 0
    set state($name,channel) $channel
    set state($name,log)     ""
    set state($name,started) [clock milliseconds]
    fileevent $channel readable [list ::brenk::char::finish $name]
}

proc ::brenk::char::finish {name} {
    variable state
    set channel $state($name,channel)
    append state($name,log) [read $channel]
    if {![eof $channel]} return

    set state($name,seconds) [expr {([clock milliseconds] - $state($name,started)) / 1000.0}]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set state($name,result) [list error "ngspice failed: $message"]
    } else {
        set state($name,result) [list ok]
    }
    set log [open [file rootname $state($name,deck)].log w]
    puts -nonewline $log $state($name,log)
    close $log
    unset state($name,channel)
}

# One deck per corner, run at once; the tables of each that passed
proc ::brenk::char::run_corners {arc netlist cornerNames runFolder} {
    set slews [::brenk::table::slews]
    set loads [::brenk::table::loads]

    set jobs {}
    set results {}
    foreach name $cornerNames {
        set folder [file normalize [file join $runFolder $name]]
        if {[catch {prepare $arc $name $netlist $folder} deckPath]} {
            dict set results $name [list error $deckPath]
            continue
        }
        lappend jobs $name $deckPath
    }
    set runs [run_decks $jobs]

    foreach name $cornerNames {
        if {[dict exists $results $name]} {
            continue
        }
        lassign [dict get $runs $name] status log seconds
        if {$status eq "error"} {
            dict set results $name [list error $log]
            continue
        }
        set folder [file dirname [dict get $jobs $name]]
        set vdd [dict get [::brenk::table::corner $name] vdd]
        set edge [dict get $arc output_edge]
        set code [catch {
            read_log $log [llength $slews] [llength $loads] $vdd $edge
        } tables]
        if {$code} {
            dict set results $name [list error "$tables (log in $folder)"]
            continue
        }
        lassign $tables delays transitions
        dict set results $name [list ok [dict create \
            cell                [dict get $arc cell] \
            arc                 [dict remove $arc cell] \
            corner              $name \
            netlist             [file normalize $netlist] \
            index_1             $slews \
            index_2             $loads \
            cell_$edge          $delays \
            ${edge}_transition  $transitions \
            seconds             $seconds \
            points              [expr {[llength $slews] * [llength $loads]}]]]
    }
    set ordered {}
    foreach name $cornerNames {
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Command-line options over their defaults, refusing unknown ones
proc ::brenk::char::options_over {options arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $options]]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [join [dict keys $options]])"
        }
        dict set options $key $value
    }
    return $options
}

# The same, with the checks that every characterisation command shares.
# Corners may be given by short name and come back by full name.
proc ::brenk::char::parse_options {options arguments} {
    set options [options_over $options $arguments]
    if {[dict get $options -netlist] eq ""} {
        error "-netlist is required"
    }
    dict set options -corners [corner_names [dict get $options -corners]]
    return $options
}

# Full names of corners given by full or short name, each once
proc ::brenk::char::corner_names {given} {
    set names {}
    foreach name $given {
        set full [dict get [::brenk::table::corner $name] name]
        if {$full in $names} {
            error "corner $full is given twice"
        }
        lappend names $full
    }
    return $names
}

proc ::brenk::char::main {arguments} {
    set options [dict create \
        -netlist "" \
        -cell    brk_c2_x1 \
        -pin     a \
        -edge    rise \
        -output  q \
        -output_edge rise \
        -start   {a 0 b 0} \
        -side    {b 1} \
        -corners [::brenk::table::names] \
        -run     /tmp/brenk_probe]
    set options [parse_options $options $arguments]
    set netlist [dict get $options -netlist]
    set run     [dict get $options -run]

    set arc [dict create]
    foreach key {cell pin edge output output_edge start side} {
        dict set arc $key [dict get $options -$key]
    }
    set results [run_corners $arc $netlist [dict get $options -corners] $run]

    set failed 0
    dict for {name outcome} $results {
        lassign $outcome status result
        if {$status eq "error"} {
            puts stderr "$name: $result"
            set failed 1
            continue
        }
        set path [file join $run $name result.tcl]
        set lines {}
        dict for {key value} $result {
            lappend lines [list $key $value]
        }
        ::brenk::files::write $path "[join $lines \n]\n"
        set seconds [dict get $result seconds]
        set points  [dict get $result points]
        puts [format "%-16s %8.1f s  %6.3f s per transient  %s" \
            $name $seconds [expr {$seconds / $points}] $path]
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::char::main $::argv} failed]} {
        puts stderr "arc.tcl: $failed"
        exit 2
    }
    exit $failed
}
