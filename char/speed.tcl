# ============================================================================
# speed.tcl   Characterisation time and step-control accuracy
# ============================================================================
#
#   taskset -c 0,1 tclsh char/speed.tcl -cells {brk_c2_x1 ...}
#
# Runs the whole stage into a scratch folder and projects its time to the
# release, then compares the first delay arc of every cell at the stage's
# step limit with a run at the reference limit, point by point.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval ::brenk::speed {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Cells of the first release, and the stage's share of CI, s
    variable release 9
    variable budget  900

    # Reference step limit, and the bound on a point's error: the larger of
    # a fraction of the reference value and an absolute time, ns
    variable referenceSteps 5000
    variable relative       0.01
    variable absolute       0.001
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The worst error of a table against its reference, as a share of the
# bound, with the point where it occurs: {share row column value reference}
proc ::brenk::speed::worst {table reference} {
    variable relative
    variable absolute
    if {[llength $table] != [llength $reference]} {
        error "tables differ in their row count"
    }
    set found {-1 - - - -}
    foreach row $table referenceRow $reference index [lsearch -all $table *] {
        if {[llength $row] != [llength $referenceRow]} {
            error "tables differ in their column count in row $index"
        }
        foreach value $row wanted $referenceRow column [lsearch -all $row *] {
            if {![::brenk::char::is_number $value] || ![::brenk::char::is_number $wanted]} {
                error "point $index,$column holds \"$value\" against \"$wanted\", not two numbers"
            }
            set bound [expr {max($relative * abs($wanted), $absolute)}]
            set share [expr {abs($value - $wanted) / $bound}]
            if {$share > [lindex $found 0]} {
                set found [list $share $index $column $value $wanted]
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The first delay arc of each cell at each corner, at the stage's step
# limit and at the reference limit. Returns per cell and corner the worst
# delay and slew errors.
proc ::brenk::speed::steps {cells corners extracted run jobs} {
    variable root
    variable referenceSteps

    set saved [list $::brenk::char::steps $::brenk::char::pointLimit]
    set jobList {}
    set plan {}
    try {
        foreach cell $cells {
            set recipe [::brenk::stage::read_recipe [file join $root build cells $cell $cell.recipe]]
            set arc {}
            foreach candidate [::brenk::stage::check_arcs $recipe] {
                if {![dict exists $candidate constraint]} {
                    set arc [dict merge [dict create cell $cell] $candidate]
                    break
                }
            }
            if {$arc eq ""} {
                error "$cell has no delay arc"
            }
            foreach corner $corners {
                foreach kind {stage reference} limit [list [lindex $saved 0] $referenceSteps] {
                    set ::brenk::char::steps $limit
                    set ::brenk::char::pointLimit [expr {2 * $limit}]
                    set folder [file normalize [file join $run $cell $corner $kind]]
                    lassign [::brenk::char::setup $cell [file join $extracted $cell.spice] $folder] \
                        ports copy
                    set deckPath [file join $folder arc.cir]
                    set channel [open $deckPath w]
                    puts -nonewline $channel [::brenk::char::deck $arc $corner $ports $copy]
                    close $channel
                    lappend jobList $cell/$corner/$kind $deckPath
                    dict set plan $cell/$corner/$kind [list $cell $corner $kind \
                        [dict get $arc output_edge] [::brenk::stage::table_key $arc]]
                }
            }
        }
    } finally {
        lassign $saved ::brenk::char::steps ::brenk::char::pointLimit
    }

    set results [::brenk::char::run_decks $jobList $jobs]
    set tables {}
    dict for {name entry} $plan {
        lassign $entry cell corner kind edge key
        lassign [dict get $results $name] status log
        if {$status eq "error"} {
            error "$name: $log"
        }
        set vdd [dict get [::brenk::table::corner $corner] vdd]
        dict set tables $cell $corner $kind [::brenk::char::read_log $log \
            [llength [::brenk::table::slews]] [llength [::brenk::table::loads]] $vdd $edge]
        dict set tables $cell $corner key $key
    }

    set errors {}
    dict for {cell byCorner} $tables {
        dict for {corner both} $byCorner {
            lassign [dict get $both stage] delays transitions
            lassign [dict get $both reference] referenceDelays referenceTransitions
            dict set errors $cell $corner [dict create key [dict get $both key] \
                delay [worst $delays $referenceDelays] \
                transition [worst $transitions $referenceTransitions]]
        }
    }
    return $errors
}

# What fails the benchmark: a projected stage past the budget, or a table
# whose worst error is past its bound. Shares is a list of {name share}.
proc ::brenk::speed::judge {projected shares} {
    variable budget
    set failures {}
    if {![::brenk::char::is_number $projected]} {
        error "projected time \"$projected\" is not a number"
    }
    if {$projected > $budget} {
        lappend failures [format "stage projected to %.0f s, past %d s" $projected $budget]
    }
    foreach item $shares {
        lassign $item name share
        if {![::brenk::char::is_number $share] || $share < 0} {
            error "share of $name \"$share\" is not a number of zero or more"
        }
        if {$share > 1} {
            lappend failures [format "%s: worst error %.2f of its bound" $name $share]
        }
    }
    return $failures
}

proc ::brenk::speed::main {arguments} {
    variable root
    variable release
    variable budget
    variable referenceSteps

    set options [::brenk::char::options_over [dict create \
        -cells     {} \
        -extracted [file join $root build extracted] \
        -run       [file join $root build charbench] \
        -jobs      [::brenk::stage::cores]] $arguments]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "-cells names no cell"
    }
    set jobs [dict get $options -jobs]
    set run [dict get $options -run]
    set corners [::brenk::table::names]

    # Whole stage: pin capacitance cell by cell, as make char runs it, then
    # every arc
    file delete -force $run
    set started [clock milliseconds]
    foreach cell $cells {
        exec [info nameofexecutable] [file join $root char pincap.tcl] -cell $cell \
            -netlist [file join [dict get $options -extracted] $cell.spice] \
            -out [file join $run pincap $cell.tcl] -run [file join $run pincap run]
    }
    set pincap [expr {([clock milliseconds] - $started) / 1000.0}]
    set summary [::brenk::stage::stage $cells $corners [dict get $options -extracted] \
                     [file join $run stage] [file join $run tables] $jobs]
    dict for {cell figures} [dict get $summary cells] {
        dict with figures {}
        puts [format "%-14s %3d runs %5d transients %7.1f process s %6.3f s each" \
            $cell $runs $transients $seconds [expr {$seconds / $transients}]]
    }
    set wall [expr {$pincap + [dict get $summary wall]}]
    set projected [expr {$wall * $release / [llength $cells]}]
    puts [format "pin capacitance: %.1f s" $pincap]
    puts [format "arcs: %d transients, %.3f process s each, %.1f s on %d processes" \
        [dict get $summary transients] \
        [expr {[dict get $summary seconds] / [dict get $summary transients]}] \
        [dict get $summary wall] $jobs]
    puts [format "stage: %.1f s" $wall]
    puts [format "stage projected to %d cells: %.0f s against %d s" $release $projected $budget]

    # Step control
    set shares {}
    dict for {cell byCorner} [steps $cells $corners [dict get $options -extracted] \
                                  [file join $run steps] $jobs] {
        dict for {corner errors} $byCorner {
            lassign [dict get $errors key] pin edge output outputEdge
            foreach kind {delay transition} {
                lassign [dict get $errors $kind] share row column value wanted
                puts [format "steps %-14s %-16s %s %s to %s %s %-10s worst %.2f of the bound\
                    at %d,%d: %s ns against %s ns" $cell $corner $pin $edge $output $outputEdge \
                    $kind $share $row $column $value $wanted]
                lappend shares [list "$cell $corner $kind" $share]
            }
        }
    }
    puts [format "steps: %d against %d, bound %.0f %% or %.0f ps" $::brenk::char::steps \
        $referenceSteps [expr {100 * $::brenk::speed::relative}] \
        [expr {1000 * $::brenk::speed::absolute}]]
    set failures [judge $projected $shares]
    foreach failure $failures {
        puts "failed: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::speed::main $::argv} failed]} {
        puts stderr "speed.tcl: $failed"
        exit 2
    }
    exit $failed
}
