# ============================================================================
# char.tcl   Delay and slew tables of every arc of the built cells
# ============================================================================
#
#   tclsh char/char.tcl -cells {brk_c2_x1 ...} [-jobs N] [-corners {typ slow}]
#
# Each arc of a cell's recipe, at each corner, is one ngspice process over
# the 7 by 7 grid on the netlist that signoff extract wrote. At most -jobs
# processes run at once, one thread each. The tables of each cell go to
# build/char/CELL.arcs.tcl, where the slowest side state of each table is
# kept point by point.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] arc.tcl]
source [file join [file dirname [file normalize [info script]]] constraint.tcl]
if {[info commands ::brenk::liberty::statetable] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] \
        tcl brenk liberty.tcl]
}

namespace eval ::brenk::stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The recipe file that the generator writes: comment lines and dict lines
proc ::brenk::stage::read_recipe {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "recipe $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set recipe [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[catch {dict size $line}]} {
            error "recipe $path has a line that is no dict: $line"
        }
        set recipe [dict merge $recipe $line]
    }
    foreach key {name function arcs} {
        if {![dict exists $recipe $key]} {
            error "recipe $path has no $key"
        }
    }
    return $recipe
}

# Statetable rows as {levels current next}, each a list
proc ::brenk::stage::rows {name function} {
    set parsed {}
    foreach row [::brenk::liberty::statetable [dict create name $name function $function]] {
        lappend parsed [lmap part [split $row :] {string trim $part}]
    }
    return $parsed
}

# Whether the input levels set every node of the statetable whatever its
# state: for each level of the nodes, the first row that matches the inputs
# and the nodes gives L or H for every node, and all of them agree. Levels
# is a dict of 0 and 1 over the input columns.
proc ::brenk::stage::determined {name function levels} {
    set columns [::brenk::liberty::input_pins [::brenk::liberty::function_of \
        [dict create name $name function $function]]]
    set wanted {}
    foreach column $columns {
        if {![dict exists $levels $column]} {
            error "$name: levels give no value for input $column"
        }
        set level [dict get $levels $column]
        if {$level ni {0 1}} {
            error "$name: input $column has level $level, not 0 or 1"
        }
        lappend wanted [expr {$level ? "H" : "L"}]
    }
    set rows [rows $name $function]
    set width [llength [lindex $rows 0 1]]

    # Every level of the nodes, as lists of L and H
    set states [list {}]
    for {set node 0} {$node < $width} {incr node} {
        set grown {}
        foreach state $states {
            lappend grown [concat $state L] [concat $state H]
        }
        set states $grown
    }

    set found {}
    foreach state $states {
        set next ""
        foreach row $rows {
            lassign $row inputs current result
            if {[matches $inputs $wanted] && [matches $current $state]} {
                set next $result
                break
            }
        }
        if {$next eq ""} {
            return 0
        }
        foreach value $next {
            if {$value ni {L H}} {
                return 0
            }
        }
        lappend found $next
    }
    return [expr {[llength [lsort -unique $found]] == 1}]
}

# Whether a row's levels, with - for either, take the given levels
proc ::brenk::stage::matches {pattern levels} {
    foreach want $pattern level $levels {
        if {$want ne "-" && $want ne $level} {
            return 0
        }
    }
    return 1
}

# Checks each arc of a recipe before a deck is written for it: the start
# levels must set the state, so that the run does not depend on the
# operating point that ngspice finds for a cell that holds state.
proc ::brenk::stage::check_arcs {recipe} {
    set name [dict get $recipe name]
    set function [dict get $recipe function]
    set arcs [dict get $recipe arcs]
    if {![llength $arcs]} {
        error "$name has no arcs"
    }
    foreach arc $arcs {
        set keys {pin edge output output_edge start side}
        if {[dict exists $arc constraint]} {
            set keys {constraint pin edge related related_edge output output_edge start}
        }
        foreach key $keys {
            if {![dict exists $arc $key]} {
                error "$name: an arc has no $key: $arc"
            }
        }
        if {![determined $name $function [dict get $arc start]]} {
            error "$name: [dict get $arc pin] [dict get $arc edge] to\
                [dict get $arc output] [dict get $arc output_edge] starts from\
                levels that leave the state open: [dict get $arc start]"
        }
    }
    return $arcs
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# The key of the table that an arc belongs to: a delay arc's is its pins
# and edges, a constraint's begins with its kind
proc ::brenk::stage::table_key {arc} {
    if {[dict exists $arc constraint]} {
        return [list [dict get $arc constraint] [dict get $arc pin] [dict get $arc edge] \
                    [dict get $arc related] [dict get $arc related_edge]]
    }
    return [list [dict get $arc pin] [dict get $arc edge] \
                [dict get $arc output] [dict get $arc output_edge]]
}

# Merges the measured side states of one table point by point: each point
# takes the delay of the slowest side state and that state's slew. Each
# measured item is {delays transitions}, as 7 by 7 lists.
proc ::brenk::stage::slowest {measured} {
    if {![llength $measured]} {
        error "no side state was measured"
    }
    foreach item $measured {
        if {[llength $item] != 2} {
            error "a side state is not a delay and a transition table"
        }
        lassign $item delays transitions
        if {[llength $delays] != [llength $transitions]} {
            error "a side state's delay and transition tables differ in their row count"
        }
        foreach row $delays transitionRow $transitions {
            if {[llength $row] != [llength $transitionRow]} {
                error "a side state's delay and transition tables differ in their column count"
            }
            foreach value [concat $row $transitionRow] {
                if {![::brenk::char::is_number $value]} {
                    error "a side state holds \"$value\", which is not a number"
                }
            }
        }
    }
    lassign [lindex $measured 0] delays transitions
    foreach item [lrange $measured 1 end] {
        lassign $item otherDelays otherTransitions
        if {[llength $otherDelays] != [llength $delays]} {
            error "side states disagree in their row count"
        }
        set mergedDelays {}
        set mergedTransitions {}
        foreach row $delays transitionRow $transitions \
                otherRow $otherDelays otherTransitionRow $otherTransitions {
            if {[llength $otherRow] != [llength $row]} {
                error "side states disagree in their column count"
            }
            set delayRow {}
            set slewRow {}
            foreach delay $row transition $transitionRow \
                    other $otherRow otherTransition $otherTransitionRow {
                if {$other > $delay} {
                    lappend delayRow $other
                    lappend slewRow $otherTransition
                } else {
                    lappend delayRow $delay
                    lappend slewRow $transition
                }
            }
            lappend mergedDelays $delayRow
            lappend mergedTransitions $slewRow
        }
        set delays $mergedDelays
        set transitions $mergedTransitions
    }
    return [list $delays $transitions]
}

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

# Decks of every arc of every cell at every corner, under run/CELL/CORNER.
# Returns {jobs plan}, where plan maps each job name to {cell corner key}.
proc ::brenk::stage::prepare {cells corners extracted run} {
    variable root
    set jobs {}
    set plan {}
    foreach cell $cells {
        set recipe [read_recipe [file join $root build cells $cell $cell.recipe]]
        set arcs [check_arcs $recipe]
        set netlist [file join $extracted $cell.spice]
        foreach corner $corners {
            set folder [file normalize [file join $run $cell $corner]]
            lassign [::brenk::char::setup $cell $netlist $folder] ports copy
            set number 0
            foreach arc $arcs {
                incr number
                set deckPath [file join $folder arc$number.cir]
                set full [dict merge [dict create cell $cell] $arc]
                set writer [expr {[dict exists $arc constraint]
                    ? "::brenk::constraint::deck" : "::brenk::char::deck"}]
                set channel [open $deckPath w]
                puts -nonewline $channel [$writer $full $corner $ports $copy]
                close $channel
                set name $cell/$corner/arc$number
                lappend jobs $name $deckPath
                dict set plan $name [list $cell $corner [table_key $arc]]
            }
        }
    }
    return [list $jobs $plan]
}

# The tables of every cell from the logs, or an error naming every run that
# failed. Returns {cell {corner {key {delays transitions sides}}}}, a
# constraint's key holding its 4 by 4 table alone, and the process seconds
# and transient count of each cell.
proc ::brenk::stage::collect {plan results} {
    set rows [llength [::brenk::table::slews]]
    set columns [llength [::brenk::table::loads]]
    set failures {}
    set measured {}
    set seconds {}
    set counts {}
    dict for {name entry} $plan {
        lassign $entry cell corner key
        lassign [dict get $results $name] status log time
        if {$status eq "error"} {
            lappend failures "$name: $log"
            continue
        }
        set vdd [dict get [::brenk::table::corner $corner] vdd]
        if {[llength $key] == 5} {
            set code [catch {
                ::brenk::constraint::read_log $log [llength [::brenk::table::constraint]]
            } tables]
        } else {
            set code [catch {
                ::brenk::char::read_log $log $rows $columns $vdd [lindex $key 3]
            } tables]
        }
        if {$code} {
            lappend failures "$name: $tables"
            continue
        }
        dict lappend measured $cell $corner $key $tables
        dict set seconds $cell [expr {[dict_value $seconds $cell 0] + $time}]
        dict set counts $cell [expr {[dict_value $counts $cell 0] + [transients $log]}]
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $plan] arc runs failed:\n[join $failures \n]"
    }
    set tables {}
    dict for {cell items} $measured {
        set grouped {}
        foreach {corner key item} $items {
            dict lappend grouped [list $corner $key] $item
        }
        dict for {where list} $grouped {
            lassign $where corner key
            if {[llength $key] == 5} {
                if {[llength $list] != 1} {
                    error "$cell: constraint $key is measured [llength $list] times"
                }
                dict set tables $cell $corner $key [lindex $list 0]
                continue
            }
            lassign [slowest $list] delays transitions
            dict set tables $cell $corner $key [list $delays $transitions [llength $list]]
        }
    }
    return [list $tables $seconds $counts]
}

# The count of transients that ngspice ran in one log
proc ::brenk::stage::transients {log} {
    return [regexp -all -line {^No\. of Data Rows} $log]
}

proc ::brenk::stage::dict_value {value key default} {
    if {[dict exists $value $key]} {
        return [dict get $value $key]
    }
    return $default
}

# build/char/CELL.arcs.tcl: a comment header, then one line per corner
proc ::brenk::stage::write_tables {cell tables corners path command} {
    set lines [list "# Generated by char/char.tcl: $command" \
                   "# Tables in ns, rows by input slew, columns by load; the slowest side state point by point"]
    foreach corner $corners {
        set entries {}
        set limits {}
        dict for {key value} [dict get $tables $corner] {
            if {[llength $key] == 5} {
                lassign $key constraint pin edge related related_edge
                lappend limits [dict create constraint $constraint pin $pin edge $edge \
                    related $related related_edge $related_edge values $value]
                continue
            }
            lassign $key pin edge output output_edge
            lassign $value delays transitions sides
            lappend entries [dict create pin $pin edge $edge output $output \
                output_edge $output_edge sides $sides delay $delays transition $transitions]
        }
        lappend lines [list timing_$corner $entries]
        lappend lines [list constraints_$corner $limits]
    }
    ::brenk::files::write $path "[join $lines \n]\n"
}

proc ::brenk::stage::main {arguments} {
    variable root
    set options [::brenk::char::options_over [dict create \
        -cells     {} \
        -corners   [::brenk::table::names] \
        -extracted [file join $root build extracted] \
        -out       [file join $root build char] \
        -run       [file join $root build char run] \
        -jobs      [cores]] $arguments]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "-cells names no cell"
    }
    if {![llength [dict get $options -corners]]} {
        error "-corners names no corner"
    }
    set corners [::brenk::char::corner_names [dict get $options -corners]]
    set jobs [dict get $options -jobs]
    if {![string is digit -strict $jobs] || $jobs < 1} {
        error "-jobs \"$jobs\" is not a count of one or more"
    }

    set summary [stage $cells $corners [dict get $options -extracted] \
                     [dict get $options -run] [dict get $options -out] $jobs]
    dict for {cell figures} [dict get $summary cells] {
        dict with figures {}
        puts [format "char: %-14s %3d runs %5d transients %7.1f process s %6.3f s each" \
            $cell $runs $transients $seconds [expr {$seconds / $transients}]]
    }
    dict with summary {}
    puts [format "char: %d cells, %d transients, %.1f process s, %.3f s each, %.1f s on %d processes" \
        [dict size $cells] $transients $seconds [expr {$seconds / $transients}] $wall $jobs]
    return 0
}

# Runs every arc of the cells and writes their tables. Returns the wall
# time, and per cell its runs, transients and process seconds.
proc ::brenk::stage::stage {cells corners extracted run out jobs} {
    variable root

    # Every recipe is read before the last run's logs go
    foreach cell $cells {
        check_arcs [read_recipe [file join $root build cells $cell $cell.recipe]]
    }
    file delete -force $run
    set started [clock milliseconds]
    lassign [prepare $cells $corners $extracted $run] jobList plan
    set results [::brenk::char::run_decks $jobList $jobs]
    lassign [collect $plan $results] tables seconds counts
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set command "tclsh char/char.tcl -cells {$cells} -corners {$corners}"
    file mkdir $out
    set figures {}
    set total 0
    set count 0
    foreach cell $cells {
        write_tables $cell [dict get $tables $cell] $corners \
            [file join $out $cell.arcs.tcl] $command
        set runs [llength [lsearch -all -glob [dict keys $plan] $cell/*]]
        dict set figures $cell [dict create runs $runs \
            transients [dict get $counts $cell] seconds [dict get $seconds $cell]]
        set total [expr {$total + [dict get $seconds $cell]}]
        incr count [dict get $counts $cell]
    }
    return [dict create wall $wall seconds $total transients $count cells $figures]
}

# Cores this process may use, by the affinity mask that taskset sets
proc ::brenk::stage::cores {} {
    if {![catch {exec nproc} count] && [string is digit -strict $count] && $count > 0} {
        return $count
    }
    error "nproc gave no count of cores"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::stage::main $::argv} failed]} {
        puts stderr "char.tcl: $failed"
        exit 2
    }
    exit $failed
}
