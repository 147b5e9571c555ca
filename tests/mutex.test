# ============================================================================
# mutex.test   Mutex family: function, recipe and arcs
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk

proc recipe {{drive 1}} {
    brenk::recipe::mutex [brenk::options::mutex [list -drive $drive -name brk_mutex2_x9]]
}

proc devices {recipe} {
    set table {}
    foreach device [dict get $recipe devices] {
        dict set table [lindex $device 0] $device
    }
    return $table
}

# Next grants of the Seitz element from the requests and the grants held
proc rule {r1 r2 g1 g2} {
    if {!$r1 || !$r2} {
        return [list $r1 [expr {$r2 && !$r1}]]
    }
    if {$g1 && $g2} {
        return {X X}
    }
    if {!$g1 && !$g2} {
        return {1 0}
    }
    return [list $g1 $g2]
}

# Rows of the table that take the levels, as their next values
proc matches {rows levels} {
    set found {}
    foreach row $rows {
        lassign [split $row :] inputs current next
        set fits 1
        foreach value [concat $inputs $current] level $levels {
            if {($value eq "L" && $level) || ($value eq "H" && !$level)} {
                set fits 0
            }
        }
        if {$fits} {
            lappend found [string trim $next]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

test seitz-1.1 {ports in the order of the CDL subcircuit} -body {
    dict get [recipe] ports
} -result {r1 r2 g1 g2 VDD VSS}

test seitz-1.2 {every request and grant state takes one row, as the rule gives} -body {
    set rows [dict get [recipe] function rows]
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        set levels [lmap bit {3 2 1 0} {expr {($code >> $bit) & 1}}]
        set found [matches $rows $levels]
        set wanted [lmap value [rule {*}$levels] {
            expr {$value eq "X" ? "X" : $value ? "H" : "L"}
        }]
        set current [lmap level [lrange $levels 2 3] {expr {$level ? "H" : "L"}}]
        set held [lmap next [lindex $found 0] now $current {
            expr {$next eq "N" ? $now : $next}
        }]
        if {[llength $found] != 1 || $held ne $wanted} {
            lappend wrong "$levels gives {$found}, not $wanted"
        }
    }
    set wrong
} -result {}

test seitz-1.3 {a rule that gives a tie to r2 disagrees on the tie alone} -body {
    set rows [lreplace [dict get [recipe] function rows] 3 3 {H H : L L : L H}]
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        set levels [lmap bit {3 2 1 0} {expr {($code >> $bit) & 1}}]
        set next [lindex [matches $rows $levels] 0]
        set wanted [lmap value [rule {*}$levels] {
            expr {$value eq "X" ? "X" : $value ? "H" : "L"}
        }]
        if {"N" ni $next && $next ne $wanted} {
            lappend wrong $levels
        }
    }
    set wrong
} -result {{1 1 0 0}}

test seitz-1.4 {the writers read the function with each output on its node} -body {
    set function [brenk::liberty::function_of [dict create name brk_mutex2_x9 \
        function [dict get [recipe] function]]]
    list [dict get $function outputs] [brenk::liberty::output_pins $function]
} -result {{g1 IG1 g2 IG2} {g1 g2}}

# ----------------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------------

test seitz-2.1 {the latch, filters, inverters and four fingers a grant} -body {
    set table [devices [recipe]]
    list [dict size $table] \
        [lmap name {MPr1 MPx1 MNr1 MNx1 MPf1 MNf1 MPh1 MNh1} {lrange [dict get $table $name] 2 4}]
} -result {32 {{VDD r1 n1} {n1 n2 VDD} {n1 r1 s1} {s1 n2 VSS} {f1 n1 n2} {f1 n1 VSS} {VDD f1 h1} {VSS f1 h1}}}

test seitz-2.2 {the two halves mirror each other} -body {
    set table [devices [recipe]]
    set map {1 2 2 1}
    set wrong {}
    dict for {name device} $table {
        set other [string map $map $name]
        set mirrored [string map {r1 r2 r2 r1 n1 n2 n2 n1 s1 s2 s2 s1 f1 f2 f2 f1 h1 h2 h2 h1 g1 g2 g2 g1} \
                          [lrange $device 2 4]]
        set partner [lrange [dict get $table $other] 2 4]
        if {[lsort $mirrored] ne [lsort $partner]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test seitz-2.3 {the output fingers alternate drain and source} -body {
    lmap name {MPg1_1 MPg1_2 MPg1_3 MPg1_4} {lrange [dict get [devices [recipe]] $name] 2 4}
} -result {{g1 h1 VDD} {VDD h1 g1} {g1 h1 VDD} {VDD h1 g1}}

test seitz-2.4 {drives other than 1 are refused as not built} -body {
    lmap drive {2 4} {catch {recipe $drive} said; set said}
} -result {{brenk: brenk::mutex: -drive 2 is not built yet} {brenk: brenk::mutex: -drive 4 is not built yet}}

# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

test seitz-3.1 {each grant follows its request, and a waiting grant rises as the other falls} -body {
    lmap arc [dict get [recipe] arcs] {
        dict with arc {}
        list $pin $edge $output $output_edge $start $side
    }
} -result {{r1 rise g1 rise {r1 0 r2 0} {r2 0}} {r1 fall g1 fall {r1 1 r2 0} {r2 0}} {r1 fall g1 fall {r1 1 r2 0} {r2 1}} {r1 fall g2 rise {r1 1 r2 0} {r2 1}} {r2 rise g2 rise {r2 0 r1 0} {r1 0}} {r2 fall g2 fall {r2 1 r1 0} {r1 0}} {r2 fall g2 fall {r2 1 r1 0} {r1 1}} {r2 fall g1 rise {r2 1 r1 0} {r1 1}}}

test seitz-3.2 {every arc starts at the level its edge leaves and its rule moves the output} -body {
    set wrong {}
    foreach arc [dict get [recipe] arcs] {
        dict with arc {}
        set before [expr {$edge eq "rise" ? 0 : 1}]
        if {[dict get $start $pin] != $before} {
            lappend wrong "$pin $edge starts at [dict get $start $pin]"
        }
        # The grants from both requests low, through the start levels and
        # each side move in turn, and then the edge
        lassign [rule [dict get $start r1] [dict get $start r2] 0 0] g1 g2
        set levels $start
        dict for {name level} $side {
            dict set levels $name $level
            lassign [rule [dict get $levels r1] [dict get $levels r2] $g1 $g2] g1 g2
        }
        dict set levels $pin [expr {1 - $before}]
        set after [rule [dict get $levels r1] [dict get $levels r2] $g1 $g2]
        set index [expr {$output eq "g1" ? 0 : 1}]
        set was [expr {$output eq "g1" ? $g1 : $g2}]
        set now [lindex $after $index]
        if {$now == $was || $now != ($output_edge eq "rise")} {
            lappend wrong "$pin $edge leaves $output at $now"
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
