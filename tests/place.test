# ============================================================================
# place.test   Placement and wiring of symbolic sticks
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk
source [file join $root tests helpers.tcl]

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

# Metal1 of one net: drawn shapes and the device generator's node metal
proc metal1 {plan net} {
    concat [shapes $plan m1 $net] [shapes $plan nodes $net]
}

# Track lines of each net: drawn Metal1 one wire high on a track level
proc lines_of {plan} {
    set result {}
    set half [expr {[rule m1_width] / 2}]
    dict for {track level} [dict get $plan levels] {
        foreach shape [dict get $plan m1] {
            lassign $shape net rect
            lassign $rect x1 y1 x2 y2
            if {$y1 == $level - $half && $y2 == $level + $half} {
                dict lappend result $net $rect
            }
        }
    }
    return $result
}

proc rule {name} {
    set ::brenk::rules::$name
}

# Pairs of shapes of different nets closer than the space
proc spacing_faults {shapes space} {
    set faults {}
    foreach first $shapes index [lsearch -all $shapes *] {
        foreach second [lrange $shapes $index+1 end] {
            lassign $first net rect
            lassign $second other box
            if {$net ne $other && [brenk::place::gap $rect $box] < $space} {
                lappend faults [list $net $rect $other $box]
            }
        }
    }
    return $faults
}

# Shapes of a net that stand out of one side of its track line with a gap
# between them narrower than the Metal1 space
proc notch_faults {plan} {
    set faults {}
    foreach {net lines} [lines_of $plan] {
        foreach line $lines {
            lassign $line lx1 ly1 lx2 ly2
            foreach side {below above} {
                set parts {}
                foreach rect [shapes $plan m1 $net] {
                    lassign $rect x1 y1 x2 y2
                    if {$y1 > $ly2 || $y2 < $ly1 || $x2 < $lx1 - [rule m1_space]
                            || $x1 > $lx2 + [rule m1_space]} continue
                    if {($side eq "below" && $y1 < $ly1) || ($side eq "above" && $y2 > $ly2)} {
                        lappend parts [list $x1 $x2]
                    }
                }
                set parts [lsort -integer -index 0 $parts]
                foreach first [lrange $parts 0 end-1] second [lrange $parts 1 end] {
                    set gap [expr {[lindex $second 0] - [lindex $first 1]}]
                    if {$gap > 0 && $gap < [rule m1_space]} {
                        lappend faults [list $net $side $first $second]
                    }
                }
            }
        }
    }
    return $faults
}

# Via1 cuts not inside Metal1 and Metal2 of their own net
proc via_faults {plan} {
    set faults {}
    foreach via [dict get $plan via1] {
        lassign $via net cut
        if {![covered $cut [metal1 $plan $net]] || ![covered $cut [shapes $plan m2 $net]]} {
            lappend faults $via
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# brk_c2_x1 against the rules
# ----------------------------------------------------------------------------

test place-1.1 {channel tracks stand one via pad, half a wire and the space apart} -body {
    set levels [dict get [c2plan] levels]
    set pitch [expr {[rule pad_short] + [rule m1_width] / 2 + [rule m1_space]}]
    lmap {upper lower} {C2 C1 C3 C2 T2 T1} {
        expr {[dict get $levels $upper] - [dict get $levels $lower] == $pitch}
    }
} -result {1 1 1}

test place-1.2 {a via pad on an outer track keeps the Metal1 space from its rail} -body {
    set levels [dict get [c2plan] levels]
    list [expr {[dict get $levels B1] - [rule pad_short] - [rule rail] >= [rule m1_space]}] \
        [expr {[rule height] - [rule rail] - [dict get $levels T2] - [rule pad_short] \
               >= [rule m1_space]}]
} -result {1 1}

test place-1.3 {the middle track lies within one grid step above the channel's middle} -body {
    set chains [brenk::place::chains [stick] [dict get [recipe] devices]]
    set ntop {}
    set pbottom {}
    foreach chain $chains {
        if {[dict get $chain style] ne "logic"} continue
        lappend ntop [expr {[dict get $chain n centre] + [dict get $chain n width] / 2}]
        lappend pbottom [expr {[dict get $chain p centre] - [dict get $chain p width] / 2}]
    }
    set middle [expr {([tcl::mathfunc::max {*}$ntop] + [tcl::mathfunc::min {*}$pbottom]) / 2.0}]
    set offset [expr {[dict get [c2plan] levels C2] - $middle}]
    expr {$offset >= 0 && $offset < [rule grid]}
} -result 1

test place-1.4 {chains start past the edge and past each other, within a whole number of sites} -body {
    set chains [brenk::place::chains [stick] [dict get [recipe] devices]]
    set starts [dict get [c2plan] starts]
    set faults {}
    set earliest [rule edge]
    foreach chain $chains start $starts {
        if {$start < $earliest} {
            lappend faults "chain at $start starts before $earliest"
        }
        set last [expr {$start + [llength [dict get $chain columns]] * [rule pitch]}]
        set earliest [expr {$last + [rule pitch]}]
    }
    set width [dict get [c2plan] width]
    if {$width != [dict get [c2plan] sites] * [rule site] || $width < $last + [rule edge]} {
        lappend faults "width $width"
    }
    set faults
} -result {}

test place-1.5 {every jumper node lies within reach of its column} -body {
    set faults {}
    foreach key [dict get [c2plan] jumpers] {
        lassign $key chain node
        set x [expr {[lindex [dict get [c2plan] starts] $chain] + $node * [rule pitch]}]
        set column [brenk::place::nearest_column $x]
        if {abs($x - $column) > [rule reach]} {
            lappend faults "node $key at $x"
        }
    }
    list [llength [dict get [c2plan] jumpers]] $faults
} -match glob -result {[1-9]* {}}

test place-1.6 {Metal2 columns stand on the grid, once each, inside the cell} -body {
    set columns [dict get [c2plan] columns]
    set width [dict get [c2plan] width]
    set faults {}
    foreach column $columns {
        if {$column % [rule m2_pitch] || $column < [rule m2_pitch]
                || $column > $width - [rule m2_pitch]} {
            lappend faults $column
        }
    }
    list $faults [expr {[llength $columns] == [llength [lsort -unique $columns]]}]
} -result {{} 1}

test place-1.7 {Metal1 of different nets keeps the Metal1 space} -body {
    spacing_faults [concat [dict get [c2plan] m1] [dict get [c2plan] nodes]] [rule m1_space]
} -result {}

test place-1.8 {Metal2 of different nets keeps the Metal2 space} -body {
    spacing_faults [dict get [c2plan] m2] [rule m2_space]
} -result {}

test place-1.9 {every Via1 lies in Metal1 and Metal2 of its own net} -body {
    list [llength [dict get [c2plan] via1]] [via_faults [c2plan]]
} -match glob -result {[1-9]* {}}

test place-1.10 {each pin is one rectangle of its net's Metal1 holding a Via1 pad on a column} -body {
    set flat [list [expr {2 * [rule pad_long]}] [expr {2 * [rule pad_short]}]]
    set result {}
    foreach pin [dict get [c2plan] pins] {
        lassign $pin net x1 y1 x2 y2
        set holds 0
        for {set column [rule m2_pitch]} {$column < $x2} {incr column [rule m2_pitch]} {
            foreach pad [list $flat [lreverse $flat]] {
                lassign $pad w h
                if {$column - $w / 2 >= $x1 && $column + $w / 2 <= $x2 && $y2 - $y1 >= $h} {
                    set holds 1
                }
            }
        }
        lappend result $net [covered [lrange $pin 1 end] [metal1 [c2plan] $net]] $holds
    }
    set result
} -result {a 1 1 b 1 1 q 1 1}

test place-1.11 {a pin is no larger than its Via1 pad and the node metal beside it} -body {
    lmap pin [dict get [c2plan] pins] {
        lassign $pin net x1 y1 x2 y2
        expr {$x2 - $x1 <= 2 * ([rule pad_long] + [rule node_half])}
    }
} -result {1 1 1}

test place-1.12 {a net on two tracks is joined by a jumper that spans both} -body {
    set levels [dict get [c2plan] levels]
    set spans {}
    foreach rect [shapes [c2plan] m2 nor] {
        lassign $rect - y1 - y2
        lappend spans [expr {$y1 <= [dict get $levels B1] && $y2 >= [dict get $levels T1]}]
    }
    expr {1 in $spans}
} -result 1

test place-1.13 {no two shapes of a net stand out of its track line closer than the space} -body {
    notch_faults [c2plan]
} -result {}

# The rule checks above, each against a plan with one shape moved
test place-1.17 {Metal1 5 nm inside the space of another net is found} -body {
    set shapes {{a {0 0 100 160}} {b {280 0 400 160}} {b {0 400 100 560}}}
    list [spacing_faults $shapes 180] [spacing_faults [lreplace $shapes 1 1 {b {275 0 400 160}}] 180]
} -result {{} {{a {0 0 100 160} b {275 0 400 160}}}}

test place-1.18 {a notch 5 nm under the space is found and one at the space is not} -body {
    set line {n {0 1640 2000 1800}}
    set plan [dict create levels {C1 1720} m1 [list $line \
        {n {0 1500 200 1800}} {n {380 1500 600 1800}}]]
    set narrow [dict replace $plan m1 [list $line {n {0 1500 200 1800}} {n {375 1500 600 1800}}]]
    list [notch_faults $plan] [notch_faults $narrow]
} -result {{} {{n below {0 200} {375 600}}}}

test place-1.19 {a Via1 5 nm out of its Metal2 is found} -body {
    set plan [dict create via1 {{n {0 0 200 200}}} m1 {{n {-45 -45 245 245}}} nodes {} \
        m2 {{n {0 -45 200 245}}}]
    list [via_faults $plan] [via_faults [dict replace $plan m2 {{n {5 -45 200 245}}}]]
} -result {{} {{n {0 0 200 200}}}}

test place-1.14 {input names follow the user's} -body {
    set renamed [plan [recipe 1 {r s}]]
    list [lmap pin [dict get $renamed pins] {lindex $pin 0}] \
        [expr {[lmap pin [dict get $renamed pins] {lrange $pin 1 end}] eq \
               [lmap pin [dict get [c2plan] pins] {lrange $pin 1 end}]}]
} -result {{r s q} 1}

test place-1.15 {a net's two tracks give the same plan in either order} -body {
    set swapped [plan_of [recipe] [with_net [stick] nor {track {B1 T1}}]]
    lmap layer {m1 m2 via1} {
        expr {[lsort [dict get $swapped $layer]] eq [lsort [dict get [c2plan] $layer]]}
    }
} -result {1 1 1}

test place-1.16 {each node takes the track of its net nearest its own row} -body {
    set levels [dict get [c2plan] levels]
    set nets {nor {track {T1 B1}} sn {track {B1 C1}}}
    list [brenk::place::target $nets $levels nor p] [brenk::place::target $nets $levels nor n] \
        [brenk::place::target {nor {track {B1 T1}}} $levels nor p] \
        [brenk::place::target $nets $levels sn p] [brenk::place::target $nets $levels x p]
} -result {T1 B1 T1 C1 {}}

# ----------------------------------------------------------------------------
# A drive-2 variant
# ----------------------------------------------------------------------------

test place-2.1 {a second output finger adds a column at the end and shares the x bar} -setup {
    set saved $brenk::cells::celem_dpl::drives
    dict set brenk::cells::celem_dpl::drives 2 {n 0.74 p 1.12 fingers 2}
} -body {
    set wide [plan [recipe 2]]
    set start [lindex [dict get $wide starts] end]
    set gates [lmap finger {0 1} {expr {$start + [rule gate] + $finger * [rule pitch]}}]
    set spanned [lmap x $gates {
        set found 0
        foreach rect [shapes $wide poly x] {
            lassign $rect x1 - x2
            if {$x1 <= $x - [rule gate_half] && $x2 >= $x + [rule gate_half]} {
                set found 1
            }
        }
        set found
    }]
    list [expr {[dict get $wide starts] eq [dict get [c2plan] starts]}] \
        [expr {[dict get $wide width] >= $start + 2 * [rule pitch] + [rule edge]}] \
        [expr {[dict get $wide sites] >= [dict get [c2plan] sites]}] $spanned
} -cleanup {
    set brenk::cells::celem_dpl::drives $saved
} -result {1 1 1 {1 1}}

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
    refusal [recipe] [dict replace [stick] rows {logic logic logic tall}]
} -match glob -result {brenk: stick names row style "tall"*}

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
} -result {brenk: net q has pin "side" (track, pad, above or output)}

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

test place-3.13 {a track pin whose track has no free column} -body {
    refusal [recipe] [with_net [stick] nand {track T2 pin track}]
} -result {brenk: net nand: no free Metal2 column along its pin track}

# ----------------------------------------------------------------------------
# Static cells
# ----------------------------------------------------------------------------

proc static_recipe {args} {
    brenk::recipe::celem [brenk::options::celem [list -inputs {a b} {*}$args]]
}

proc static_plan {args} {
    set recipe [static_recipe {*}$args]
    brenk::place::plan $recipe [brenk::cells::celem_static::stick $recipe]
}

# Metal1 area of each net that has one diffusion node, from the node metal
# and every drawn shape that touches it
proc lone_areas {plan recipe} {
    set nodes {}
    foreach device [dict get $recipe devices] {
        lassign $device - - drain - source
        dict incr nodes $drain
        dict incr nodes $source
    }
    set result {}
    foreach net [lsort [dict keys $nodes]] {
        if {[dict get $nodes $net] != 2 || $net in {VDD VSS q x}} continue
        set rects [metal1 $plan $net]
        set xs {}
        set ys {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set area 0
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
                if {[covered [list $left $bottom $right $top] $rects]} {
                    incr area [expr {($right - $left) * ($top - $bottom)}]
                }
            }
        }
        lappend result $net [expr {$area >= [rule m1_area]}]
    }
    return $result
}

test place-5.1 {the static cells keep the Metal1, Metal2, via and notch rules} -body {
    lmap options {{-plus b -name brk_c2a_x1} {-reset rn -name brk_c2r_x1}} {
        set plan [static_plan {*}$options]
        list [llength [spacing_faults [concat [dict get $plan m1] [dict get $plan nodes]] \
                  [rule m1_space]]] \
            [llength [spacing_faults [dict get $plan m2] [rule m2_space]]] \
            [llength [via_faults $plan]] [llength [notch_faults $plan]] [dict get $plan sites]
    }
} -result {{0 0 0 0 8} {0 0 0 0 12}}

test place-5.2 {every node joined by diffusion alone meets the Metal1 area} -body {
    lmap options {{-plus b -name brk_c2a_x1} {-reset rn -name brk_c2r_x1}} {
        set recipe [static_recipe {*}$options]
        lone_areas [static_plan {*}$options] $recipe
    }
} -result {{pu 1} {nab 1 naq 1 nbq 1 pab 1 paq 1 pbq 1}}

test place-5.3 {a lone node pad grows beside a shape at the Metal1 space and fails 5 nm nearer} -body {
    # The node metal at 2.65 um is 0.22 um high, so its pad must be 0.43 um
    # wide; shapes above and below leave it no more height
    set result {}
    foreach edge {395 390} {
        array unset brenk::place::state
        array set brenk::place::state [list m1 [list \
            [list other [list 0 2380 [expr {2650 - $edge}] 2600] drawn] \
            [list other [list [expr {2650 + $edge}] 2380 6000 2600] drawn] \
            {other {0 2780 6000 2900} drawn} {other {0 2000 6000 2200} drawn}] \
            lone {{0 0 2650 p pu 2490 360}}]
        lappend result [catch {brenk::place::lone_pads}]
    }
    set result
} -result {0 1}

test place-5.4 {a pin pad widens to the Metal1 area, or gives up 5 nm short of room} -body {
    # 0.21 um high needs 0.445 um wide, which fits only to the right
    set result {}
    foreach edge {905 900} {
        array unset brenk::place::state
        array set brenk::place::state [list m1 [list {other {0 0 100 210} drawn} \
            [list other [list $edge 0 1000 210] drawn]]]
        lappend result [brenk::place::widen_pad {280 0 600 210} a]
    }
    set result
} -result {{280 0 725 210} {}}

test place-5.5 {a bar marked left ends over the supply node left of its gates, or is refused} -body {
    set recipe [static_recipe -plus b -name brk_c2a_x1]
    set stick [brenk::cells::celem_static::stick $recipe]
    set plan [brenk::place::plan $recipe $stick]
    set output [lindex [dict get $plan starts] end]
    set contacts [lmap shape [dict get $plan pc] {
        if {[lindex $shape 0] ne "x"} continue
        expr {([lindex $shape 1 0] + [lindex $shape 1 2]) / 2 - $output}
    }]
    # Left of the gate of a stands x over VSS, no supply on both rows
    list $contacts [refusal $recipe [with_net $stick a {track C2 bar track contact left}]] \
        [refusal $recipe [with_net $stick a {track C2 bar track contact aside}]]
} -result {0 {brenk: net a: the bar to its gates has no supply node beside them} {brenk: net a has contact "aside" (middle, left or right)}}

test place-5.6 {an output pin without room is tried again with its node on a column} -body {
    set recipe [static_recipe -reset rn -name brk_c2r_x1]
    set stick [brenk::cells::celem_static::stick $recipe]
    set chains [brenk::place::chains $stick [dict get $recipe devices]]
    set levels [brenk::place::levels $chains]
    catch {brenk::place::arrange $chains $levels [dict get $stick nets] {}} message options
    set plan [brenk::place::plan $recipe $stick]
    set x [expr {[lindex [dict get $plan starts] 0] + [rule pitch]}]
    list [dict get $options -errorcode] [brenk::place::outputs $chains [dict get $stick nets]] \
        [expr {abs($x - [brenk::place::nearest_column $x]) <= [rule reach]}]
} -result {{BRENK OUTPUT} {{0 1}} 1}

test place-5.7 {the split output row leaves its diffusion 70 nm from the channel contacts} -body {
    set levels [dict get [static_plan -plus b -name brk_c2a_x1] levels]
    set stage [dict get $brenk::cells::celem_static::drives 1]
    set row [dict get [rule rows] split]
    set ntop [expr {[dict get $row n] + round([dict get $stage n] * 1000) / 2}]
    set pbottom [expr {[dict get $row p] - round([dict get $stage p] * 1000) / 2}]
    list [expr {[dict get $levels C1] - [rule poly_half] - $ntop}] \
        [expr {$pbottom - [dict get $levels C3] - [rule poly_half]}]
} -result {95 75}

test place-5.8 {Metal1 of two nets 5 nm inside the space is refused, at the space it is not} -body {
    list [catch {brenk::place::clash {{a {0 0 100 160}} {b {280 0 400 160}} {a {0 170 100 330}}}}] \
        [catch {brenk::place::clash {{a {0 0 100 160}} {b {275 0 400 160}}}} message] $message
} -result {0 1 {brenk: nets a and b come closer than the Metal1 space at 0.000 um}}

test place-5.9 {a pin above the P row takes a gate with no VDD node beside it, or is refused} -body {
    set recipe [static_recipe -reset rn -name brk_c2r_x1]
    set stick [brenk::cells::celem_static::stick $recipe]
    set plan [brenk::place::plan $recipe $stick]
    set above [dict get $plan levels above]
    set tall [lmap pin [dict get $plan pins] {
        lassign $pin net x1 y1 x2 y2
        if {$net ni {a b}} continue
        expr {$y1 >= $above - [rule contact] && $y2 - $y1 >= 2 * [rule pad_short]}
    }]
    # Every gate of rn has VDD beside it
    list $tall [refusal $recipe [with_net $stick rn {track C2 pin above}]]
} -result {{1 1} {brenk: net rn: no gate has room for a pin above the P row}}

test place-5.10 {a track line of one contact alone meets the Metal1 area} -body {
    set plan [static_plan -reset rn -name brk_c2r_x1]
    set level [dict get $plan levels C1]
    set areas {}
    foreach rect [shapes $plan m1 a] {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $level && $y2 > $level} {
            lappend areas [expr {($x2 - $x1) * ($y2 - $y1) >= [rule m1_area]}]
        }
    }
    expr {1 in $areas}
} -result 1

test place-5.11 {every input pin of the static cells spans two tracks or stands above the P row} -body {
    lmap options {{-plus b -name brk_c2a_x1} {-reset rn -name brk_c2r_x1}} {
        set plan [static_plan {*}$options]
        set levels [dict get $plan levels]
        lmap pin [dict get $plan pins] {
            lassign $pin net x1 y1 x2 y2
            if {$net eq "q"} continue
            expr {($y1 <= [dict get $levels C1] && $y2 >= [dict get $levels C2])
                  || ($y1 <= [dict get $levels C2] && $y2 >= [dict get $levels C3])
                  || $y1 >= [dict get $levels above] - [rule contact]}
        }
    }
} -result {{1 1} {1 1 1}}

# ----------------------------------------------------------------------------
# Mutex
# ----------------------------------------------------------------------------

proc mutex_recipe {} {
    brenk::recipe::mutex {drive 1 name brk_mutex2_x1}
}

proc mutex_stick {} {
    brenk::cells::mutex::stick [mutex_recipe]
}

proc mutex_plan {{stick ""}} {
    if {$stick eq ""} {
        set stick [mutex_stick]
    }
    brenk::place::plan [mutex_recipe] $stick
}

# The recipe and stick of the mutex without one device of a column
proc mutex_without {device column} {
    set recipe [mutex_recipe]
    dict set recipe devices [lsearch -all -inline -not -index 0 [dict get $recipe devices] $device]
    set stick [mutex_stick]
    set chains [dict get $stick chains]
    foreach chain $chains index [lsearch -all $chains *] {
        set at [lsearch -exact $chain [lindex $column 0]]
        if {$at >= 0} {
            lset chains $index $at [lindex $column 1]
        }
    }
    dict set stick chains $chains
    list $recipe $stick
}

# Free Metal2 columns inside a pin, at least a via pad from its ends
proc pin_columns {plan net} {
    set columns {}
    foreach pin [dict get $plan pins] {
        lassign $pin other x1 y1 x2 y2
        if {$other ne $net} continue
        for {set column 0} {$column <= [dict get $plan width]} {incr column [rule m2_pitch]} {
            if {$column - [rule pad_long] >= $x1 && $column + [rule pad_long] <= $x2
                    && $column ni [dict get $plan columns]} {
                lappend columns $column
            }
        }
    }
    return $columns
}

test place-6.1 {the mutex keeps the Metal1, Metal2, via and notch rules} -body {
    set plan [mutex_plan]
    list [llength [spacing_faults [concat [dict get $plan m1] [dict get $plan nodes]] \
              [rule m1_space]]] \
        [llength [spacing_faults [dict get $plan m2] [rule m2_space]]] \
        [llength [via_faults $plan]] [llength [notch_faults $plan]] [dict get $plan sites]
} -result {0 0 0 0 26}

test place-6.2 {every mutex input pin holds Via1 pads on two free columns} -body {
    set plan [mutex_plan]
    lmap net {r1 r2} {llength [pin_columns $plan $net]}
} -result {2 2}

test place-6.3 {without the chain set apart, r1 keeps one pad on one column} -body {
    set plan [mutex_plan [dict remove [mutex_stick] apart]]
    list [dict get $plan sites] [llength [pin_columns $plan r1]] [llength [pin_columns $plan r2]]
} -result {25 1 2}

test place-6.4 {a chain set apart starts one Metal2 column later} -body {
    set apart [dict get [mutex_plan] starts]
    set close [dict get [mutex_plan [dict remove [mutex_stick] apart]] starts]
    lmap first $apart second $close {expr {$first - $second}}
} -result {0 0 0 480 480 480}

test place-6.5 {a chain set apart that is the first, past the last or no number is refused} -body {
    lmap index {0 6 x} {
        refusal [mutex_recipe] [dict replace [mutex_stick] apart [list $index]]
    }
} -result {{brenk: stick sets apart chain "0" (1 to 5)} {brenk: stick sets apart chain "6" (1 to 5)} {brenk: stick sets apart chain "x" (1 to 5)}}

# b0 (n1) and a3 (n2) have a node with a clear way, b2 (n1) has its P node
# alone and no way
test place-6.6 {with jumper node, a node with a clear way reaches the track in Metal1} -body {
    set plan [mutex_plan]
    set levels [dict get $plan levels]
    set found {}
    foreach {net track} {n1 C1 n2 C3} {
        set level [dict get $levels $track]
        set onTrack 0
        foreach via [shapes $plan via1 $net] {
            lassign $via x1 y1 x2 y2
            if {($y1 + $y2) / 2 == $level} {
                incr onTrack
            }
        }
        lappend found $net [llength [shapes $plan via1 $net]] $onTrack
    }
    set found
} -result {n1 4 1 n2 2 0}

# With a via on the track, the pads beside the jumpers of b0 and a3 leave
# the pins on C2 no free column
test place-6.7 {with jumper track, the track vias leave the input pins no column} -body {
    set refusals {}
    foreach {net spec} {n1 {track C1 bar track contact middle}
                        n2 {track C3 bar track contact middle}} {
        lappend refusals [refusal [mutex_recipe] [with_net [mutex_stick] $net $spec]]
    }
    set refusals
} -result {{brenk: net r1: no free Metal2 column along its pin track} {brenk: net r2: no free Metal2 column along its pin track}}

test place-6.8 {a jumper way other than track or node is refused} -body {
    refusal [mutex_recipe] [with_net [mutex_stick] n1 {track C1 bar track contact middle jumper metal}]
} -result {brenk: net n1 has jumper "metal" (track or node)}

test place-6.9 {a column without its P device at a chain end draws the N device alone} -body {
    lassign [mutex_without MPf1 {{MPf1 MNf1} {- MNf1}}] recipe stick
    set plan [plan_of $recipe $stick]
    set placed [lmap device [dict get $plan devices] {lindex $device 0}]
    list [expr {"MPf1" in $placed}] [expr {"MNf1" in $placed}] [llength $placed] \
        [llength [spacing_faults [concat [dict get $plan m1] [dict get $plan nodes]] \
                      [rule m1_space]]]
} -result {0 1 31 0}

test place-6.10 {the gate of a lone N device stops short of the P row} -body {
    lassign [mutex_without MPf1 {{MPf1 MNf1} {- MNf1}}] recipe stick
    set plan [plan_of $recipe $stick]
    set chain [lsearch -index 0 -inline [dict get $plan devices] MNf1]
    set x [lindex $chain 1]
    set top 0
    foreach rect [shapes $plan poly n1] {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x && $x2 > $x && $x2 - $x1 == 2 * [rule gate_half]} {
            set top [expr {max($top, $y2)}]
        }
    }
    set row [dict get [rule rows] raised]
    expr {[dict get $row p] - 250 - $top}
} -result 70

test place-6.11 {a device missing inside a chain, or a column of two dashes, is refused} -body {
    lassign [mutex_without MPx2 {{MPx2 MNx2} {- MNx2}}] recipe stick
    list [refusal $recipe $stick] \
        [refusal [mutex_recipe] [dict replace [mutex_stick] chains \
            [linsert [dict get [mutex_stick] chains] 1 {{- -}}]]]
} -result {{brenk: the p row of chain MPf1 - MPr2 lacks a device inside it} {brenk: stick column "- -" holds no device}}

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

test place-4.4 {a pad pin fits with another net at the Metal1 space and not 5 nm nearer} -body {
    set result {}
    foreach edge {1765 1760} {
        array unset brenk::place::state
        array set brenk::place::state [list m1 [list [list n [list $edge 2700 1925 3400] drawn]] \
            width 8160 above,a {1410 2920} pins {}]
        lappend result [catch {brenk::place::pad_pin a} message] $message
    }
    set result
} -result {0 {{a 1295 2840 1585 3380}} 1 {brenk: net a: no room for the pin pad at 1.440 um}}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
