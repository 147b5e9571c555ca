# ============================================================================
# place.test   Placement and wiring of symbolic sticks
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc recipe {{drive 1} {inputs {a b}}} {
    brenk::recipe::celem [brenk::options::celem \
        [list -inputs $inputs -style dpl -drive $drive -name brk_c2_x$drive]]
}

proc plan {recipe} {
    brenk::place::plan $recipe [brenk::cells::celem_dpl::stick $recipe]
}

proc plan_of {recipe stick} {
    brenk::place::plan $recipe $stick
}

proc refusal {recipe stick} {
    catch {brenk::place::plan $recipe $stick} message
    return $message
}

# The stick with one net's entry replaced
proc with_net {stick net spec} {
    dict set stick nets $net $spec
    return $stick
}

# Shapes of one net on one layer
proc shapes {plan layer net} {
    lmap shape [dict get $plan $layer] {
        if {[lindex $shape 0] ne $net} continue
        lindex $shape 1
    }
}

# The stick of brk_c2_x1
proc stick {} {
    brenk::cells::celem_dpl::stick [recipe]
}

# The plan of brk_c2_x1, made once by the first test that needs it
proc c2plan {} {
    if {![info exists ::c2plan]} {
        set ::c2plan [plan [recipe]]
    }
    return $::c2plan
}

# ----------------------------------------------------------------------------
# brk_c2_x1
# ----------------------------------------------------------------------------

test place-1.1 {tracks follow the rails and the logic rows' channel} -body {
    dict get [c2plan] levels
} -result {B1 520 C1 1355 C2 1720 C3 2085 T1 2895 T2 3260 above 2920}

test place-1.2 {chains start where their jumper nodes reach a column} -body {
    list [dict get [c2plan] starts] [dict get [c2plan] sites] [dict get [c2plan] width]
} -result {{390 4230 5760 7290} 17 8160}

test place-1.3 {jumpers stand on the 0.48 um grid, one column each} -body {
    set columns [lsort -integer [dict get [c2plan] columns]]
    list $columns [expr {[llength $columns] == [llength [lsort -unique $columns]]}]
} -result {{480 1440 2400 2880 3360 3840 4320 4800 5760 6720} 1}

test place-1.4 {pins: a pad above a, the b track, a pad beside q} -body {
    dict get [c2plan] pins
} -result {{a 1210 2840 1660 3380} {b 515 2005 3325 2165} {q 7575 1440 7930 1965}}

test place-1.5 {pin b has Via1 pads on its two free columns} -body {
    lmap rect [shapes [c2plan] m1 b] {
        if {[lindex $rect 2] - [lindex $rect 0] != 290} continue
        set rect
    }
} -result {{815 1615 1105 2190} {1775 1980 2065 2190}}

test place-1.6 {nor joins its two tracks on the free column nearest the middle} -body {
    shapes [c2plan] m2 nor
} -result {{3740 375 3940 3040} {3740 2750 3940 3040} {3740 375 3940 665}}

test place-1.7 {the notch between the nor via and its vertical is filled} -body {
    expr {{3985 2790 4150 2815} in [shapes [c2plan] m1 nor]}
} -result 1

test place-1.8 {small node pads grow away from the channel, else left, else right} -body {
    lmap net {a_n a_n b_n b_n nand x x} y {720 2345 780 2345 780 780 2345} x {1280 1225 2240 2295 2750 4610 4610} {
        lsearch -inline -all [shapes [c2plan] m1 $net] "$x $y *"
    }
} -result {{{1280 720 1545 1070}} {{1225 2345 1545 2635}} {{2240 780 2560 1070}} {{2295 2345 2560 2695}} {{2750 780 3070 1070}} {{4610 780 4930 1070}} {{4610 2345 4905 2660}}}

test place-1.9 {qi reaches its track from the P node, not by a crowded via} -body {
    list [lsearch -inline -all [shapes [c2plan] m1 qi] {6700 *}] \
        [llength [lsearch -all -inline [lmap via [dict get [c2plan] via1] {lindex $via 0}] qi]]
} -result {{{6700 2005 6860 2570}} 2}

test place-1.10 {input names follow the user's} -body {
    set renamed [plan [recipe 1 {r s}]]
    list [lmap pin [dict get $renamed pins] {lindex $pin 0}] \
        [expr {[lmap pin [dict get $renamed pins] {lrange $pin 1 end}] eq \
               [lmap pin [dict get [c2plan] pins] {lrange $pin 1 end}]}]
} -result {{r s q} 1}

test place-1.11 {a net's two tracks give the same plan in either order} -body {
    set swapped [plan_of [recipe] [with_net [stick] nor {track {B1 T1}}]]
    lmap layer {m1 m2 via1} {
        expr {[lsort [dict get $swapped $layer]] eq [lsort [dict get [c2plan] $layer]]}
    }
} -result {1 1 1}

test place-1.12 {each node takes the track of its net nearest its own row} -body {
    set levels [dict get [c2plan] levels]
    set nets {nor {track {T1 B1}} sn {track {B1 C1}}}
    list [brenk::place::target $nets $levels nor p] [brenk::place::target $nets $levels nor n] \
        [brenk::place::target {nor {track {B1 T1}}} $levels nor p] \
        [brenk::place::target $nets $levels sn p] [brenk::place::target $nets $levels x p]
} -result {T1 B1 T1 C1 {}}

# ----------------------------------------------------------------------------
# A drive-2 variant
# ----------------------------------------------------------------------------

test place-2.1 {a second output finger widens the cell by one column} -setup {
    set saved $brenk::cells::celem_dpl::drives
    dict set brenk::cells::celem_dpl::drives 2 {n 0.74 p 1.12 fingers 2}
} -body {
    set wide [plan [recipe 2]]
    list [dict get $wide sites] [dict get $wide starts] [lindex [dict get $wide pins] 2] \
        [lsearch -all -inline [shapes $wide poly x] {* 1570 * 1870}]
} -cleanup {
    set brenk::cells::celem_dpl::drives $saved
} -result {18 {390 4230 5760 7290} {q 7575 1440 7930 1965} {{6460 1570 8120 1870} {6885 1570 7185 1870}}}

# ----------------------------------------------------------------------------
# Refused sticks
# ----------------------------------------------------------------------------

test place-3.1 {a device the recipe lacks} -body {
    refusal [recipe] [dict replace [stick] chains [list {{MPib MNzz}} {*}[lrange [dict get [stick] chains] 1 end]]]
} -result {brenk: stick names device MNzz, which the recipe lacks}

test place-3.2 {a recipe device the stick leaves out} -body {
    refusal [recipe] [dict replace [stick] chains [lreplace [dict get [stick] chains] 2 2 {{MPs MNs}}]]
} -result {brenk: recipe devices MPf MNf have no place in the stick}

test place-3.3 {a device placed twice} -body {
    refusal [recipe] [dict replace [stick] chains [lreplace [dict get [stick] chains] 2 2 {{MPs MNs} {MPs MNs}}]]
} -result {brenk: stick places device MPs twice}

test place-3.4 {a column whose gates differ} -body {
    refusal [recipe] [dict replace [stick] chains [lreplace [dict get [stick] chains] 2 2 {{MPs MNf} {MPf MNs}}]]
} -result {brenk: column MPs MNf has gates qi and x}

test place-3.5 {devices that share no diffusion in one chain} -body {
    set chains [dict get [stick] chains]
    refusal [recipe] [dict replace [stick] chains [list {{MPib MNib} {MPm1 MNm2}} \
        [lrange [lindex $chains 0] 1 end] {{MPm2 MNm1}} {*}[lrange $chains 2 end]]]
} -result {brenk: devices MPib and MPm1 share no diffusion node}

test place-3.6 {an unknown row style} -body {
    refusal [recipe] [dict replace [stick] rows {logic logic logic wide}]
} -match glob -result {brenk: stick names row style "wide"*}

test place-3.7 {an unknown track} -body {
    refusal [recipe] [with_net [stick] sn {track C4}]
} -result {brenk: net sn names track "C4" (known: B1 C1 C2 C3 T1 T2)}

test place-3.8 {a gate net with neither bar nor track} -body {
    refusal [recipe] [with_net [stick] sn {}]
} -result {brenk: net sn drives gates but has no bar and not one track}

test place-3.9 {a bar that would cross another gate} -body {
    refusal [recipe] [with_net [stick] b {track C3 bar track pin track}]
} -result {brenk: the poly bar of b crosses the gate of a}

test place-3.10 {a node net with one node and no track} -body {
    refusal [recipe] [with_net [stick] nand {}]
} -match glob -result {brenk: net nand has a lone node at * um and no track}

test place-3.11 {an unknown pin kind} -body {
    refusal [recipe] [with_net [stick] q {pin side}]
} -result {brenk: net q has pin "side" (track, pad or output)}

test place-3.12 {a chain whose jumper nodes drift past reach of every column} -body {
    # Nine nodes at 0.51 um drift 0.24 um against the 0.48 um columns
    set devices {}
    set columns {}
    for {set i 0} {$i < 8} {incr i} {
        set from [expr {$i % 2 ? "m" : "n$i"}]
        set to [expr {$i % 2 ? "n[expr {$i + 1}]" : "m"}]
        lappend devices [list P$i sg13_lv_pmos n$i g$i n[expr {$i + 1}] VDD 0.36 0.13] \
                        [list N$i sg13_lv_nmos n$i g$i n[expr {$i + 1}] VSS 0.40 0.13]
        lappend columns [list P$i N$i]
    }
    set nets {}
    for {set i 0} {$i < 9} {incr i} {
        dict set nets n$i {track C2}
    }
    for {set i 0} {$i < 8} {incr i} {
        dict set nets g$i {track C1}
    }
    refusal [dict create devices $devices] [dict create chains [list $columns] rows logic nets $nets]
} -match glob -result {brenk: *}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

test place-4.1 {gap is the same in both orders and Euclidean at a corner} -body {
    list [brenk::place::gap {0 0 100 100} {400 500 600 700}] \
        [brenk::place::gap {400 500 600 700} {0 0 100 100}] \
        [brenk::place::gap {0 0 100 100} {100 50 200 60}]
} -result {500.0 500.0 0.0}

test place-4.2 {snap rounds outward to 5 nm and keeps grid values} -body {
    list [brenk::place::snap 2694.06 ceil] [brenk::place::snap 2694.06 floor] \
        [brenk::place::snap 2695 ceil] [brenk::place::snap 2695 floor]
} -result {2695 2690 2695 2695}

test place-4.3 {clear holds at exactly the Metal1 space and fails 5 nm closer} -setup {
    array set brenk::place::state {m1 {{VSS {0 0 100 100} drawn}}}
} -body {
    list [brenk::place::clear {280 0 300 100} a] [brenk::place::clear {275 0 300 100} a] \
        [brenk::place::clear {275 0 300 100} VSS]
} -result {1 0 1}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
