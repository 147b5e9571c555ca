# ============================================================================
# static.test   Static C-element family: recipes and arcs
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk

proc recipe {args} {
    brenk::recipe::celem [brenk::options::celem [list {*}$args -name brk_c2z_x1]]
}

# Paths through MOS devices of one type from one net to another, as lists
# of gate nets, each path visiting a net once
proc paths {devices model from to {seen {}}} {
    if {$from eq $to} {
        return [list {}]
    }
    lappend seen $from
    set found {}
    foreach device $devices {
        lassign $device name kind drain gate source
        if {$kind ne $model} continue
        foreach {near far} [list $drain $source $source $drain] {
            if {$near ne $from || $far in $seen || ($far in {VDD VSS} && $far ne $to)} continue
            foreach rest [paths $devices $model $far $to $seen] {
                lappend found [concat $gate $rest]
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Recipes
# ----------------------------------------------------------------------------

test static-1.1 {the asymmetric cell pulls x down on a and either b or q} -body {
    set devices [dict get [recipe -inputs {a b} -plus b] devices]
    list [lsort [lmap path [paths $devices sg13_lv_nmos x VSS] {lsort $path}]] \
        [lsort [lmap path [paths $devices sg13_lv_pmos x VDD] {lsort $path}]]
} -result {{{a b} {a q}} {a {b q}}}

test static-1.2 {every pull-down path of the reset cell passes rn, and rn alone pulls x up} -body {
    set devices [dict get [recipe -inputs {a b} -reset rn] devices]
    set down [paths $devices sg13_lv_nmos x VSS]
    set up [paths $devices sg13_lv_pmos x VDD]
    list [llength $down] [lsearch -all -inline -not $down *rn] \
        [lsort [lmap path $up {lsort $path}]]
} -result {3 {} {{a b} {a q} {b q} rn}}

test static-1.3 {input names follow the user's, and so does the plus input} -body {
    set recipe [recipe -inputs {r s} -plus r]
    set gates [lsort -unique [lmap device [dict get $recipe devices] {lindex $device 3}]]
    list [dict get $recipe ports] $gates \
        [lindex [lsearch -index 0 -inline [dict get $recipe devices] MNb] 3]
} -result {{r s q VDD VSS} {q r s x} r}

test static-1.4 {the output stage has the kit inverter's widths in two fingers} -body {
    set devices [dict get [recipe -inputs {a b} -plus b] devices]
    lmap name {MPo MPo2 MNo MNo2} {
        lindex [lsearch -index 0 -inline $devices $name] 6
    }
} -result {0.56 0.56 0.37 0.37}

test static-1.5 {a static cell without -plus or -reset is refused as not built} -body {
    catch {recipe -inputs {a b}} message
    set message
} -result {brenk: brenk::celem: -style static without -plus or -reset is not built yet}

# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

test static-2.1 {the asymmetric cell falls from a at both levels of b, each arc from inputs that set q} -body {
    lmap arc [dict get [recipe -inputs {a b} -plus b] arcs] {
        list [dict get $arc pin] [dict get $arc edge] [dict get $arc start] [dict get $arc side]
    }
} -result {{a rise {a 0 b 0} {b 1}} {b rise {a 0 b 0} {a 1}} {a fall {a 1 b 1} {b 0}} {a fall {a 1 b 1} {b 1}}}

test static-2.2 {the reset cell's arcs hold rn high, rn moves q with a and b high, and its release has recovery and removal against each input} -body {
    lmap arc [dict get [recipe -inputs {a b} -reset rn] arcs] {
        if {[dict exists $arc constraint]} {
            list [dict get $arc constraint] [dict get $arc pin] [dict get $arc edge] \
                [dict get $arc related] [dict get $arc related_edge] [dict get $arc start]
        } else {
            list [dict get $arc pin] [dict get $arc edge] [dict get $arc side]
        }
    }
} -result {{a rise {rn 1 b 1}} {b rise {rn 1 a 1}} {a fall {rn 1 b 0}} {b fall {rn 1 a 0}} {rn fall {a 1 b 1}} {rn rise {a 1 b 1}} {recovery rn rise a fall {a 1 b 1 rn 0}} {removal rn rise a fall {a 1 b 1 rn 0}} {recovery rn rise b fall {a 1 b 1 rn 0}} {removal rn rise b fall {a 1 b 1 rn 0}}}

test static-2.3 {every arc starts where its input stands opposite to its edge} -body {
    set faults {}
    foreach options {{-plus b} {-reset rn}} {
        foreach arc [dict get [recipe -inputs {a b} {*}$options] arcs] {
            set from [dict get $arc start [dict get $arc pin]]
            if {$from != ([dict get $arc edge] eq "fall")} {
                lappend faults $arc
            }
        }
    }
    set faults
} -result {}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
