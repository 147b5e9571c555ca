# ============================================================================
# place.tcl   Placement and wiring of a symbolic stick, in nm
# ============================================================================

namespace eval ::brenk::place {
    ::brenk::rules::use {
        grid site height rail rows pitch gate gate_half node_half node_inset
        poly_activ
        m1_width m1_space m1_area m2_pitch m2_width m2_space cut_half
        pad_long pad_short poly_half contact pc_long rail_track bar_space
        edge reach pin_inset
    }

    variable plans [dict create]
}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

proc ::brenk::place::snap {value direction} {
    variable grid
    if {$direction eq "floor"} {
        return [expr {int(floor($value / double($grid) + 1e-9)) * $grid}]
    }
    return [expr {int(ceil($value / double($grid) - 1e-9)) * $grid}]
}

# Euclidean gap between two rectangles {x1 y1 x2 y2}; 0 when they touch
proc ::brenk::place::gap {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

proc ::brenk::place::wire {x1 y1 x2 y2 width} {
    set half [expr {$width / 2}]
    return [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
}

# True when the rectangle keeps the Metal1 space from every shape of
# another net
proc ::brenk::place::clear {rect net} {
    variable state
    variable m1_space
    lassign $rect x1 y1 x2 y2
    foreach shape $state(m1) {
        lassign $shape other box
        lassign $box bx1 by1 bx2 by2
        if {$other eq $net || $bx1 - $x2 >= $m1_space || $x1 - $bx2 >= $m1_space
                || $by1 - $y2 >= $m1_space || $y1 - $by2 >= $m1_space} {
            continue
        }
        if {[gap $rect $box] < $m1_space} {
            return 0
        }
    }
    return 1
}

# Shapes of kind "drawn" are painted; rails and node metal come with the
# row template and the devices, and only guide the routing
proc ::brenk::place::add {layer net rect {kind drawn}} {
    variable state
    lappend state($layer) [list $net $rect $kind]
}

proc ::brenk::place::drawn {layer {kind drawn}} {
    variable state
    return [lmap shape $state($layer) {
        if {[lindex $shape 2] ne $kind} continue
        lrange $shape 0 1
    }]
}

# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

# Diffusion nodes of one chain, left to right. Neighbouring devices share a
# terminal; where they share both, the node between them is the drain of the
# left one. A lone device has its source on the left.
proc ::brenk::place::chain_nets {names table} {
    set devices [lmap name $names {dict get $table $name}]
    if {[llength $devices] == 1} {
        lassign [lindex $devices 0] - - drain - source
        return [list $source $drain]
    }
    set shared {}
    foreach left [lrange $devices 0 end-1] right [lrange $devices 1 end] {
        lassign $left name - drain - source
        lassign $right other - rdrain - rsource
        if {$drain in [list $rdrain $rsource]} {
            lappend shared $drain
        } elseif {$source in [list $rdrain $rsource]} {
            lappend shared $source
        } else {
            ::brenk::fail "devices $name and $other share no diffusion node"
        }
    }
    lassign [lindex $devices 0] - - drain - source
    set nets [list [expr {$drain eq [lindex $shared 0] ? $source : $drain}]]
    lappend nets {*}$shared
    lassign [lindex $devices end] - - drain - source
    lappend nets [expr {$drain eq [lindex $shared end] ? $source : $drain}]

    # Each device must span the two nodes beside it
    foreach device $devices left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
        lassign $device name - drain - source
        if {[lsort [list $drain $source]] ne [lsort [list $left $right]]} {
            ::brenk::fail "device $name does not continue the diffusion of its chain"
        }
    }
    return $nets
}

# Every column as {pDevice nDevice}; every chain gets its node nets, gate
# nets and widths. A column at either end of a chain may hold "-" for one
# of its devices, and that row's diffusion then ends a column short, with
# an empty net for the node it lacks.
proc ::brenk::place::chains {stick devices} {
    variable rows
    set table [dict create]
    foreach device $devices {
        dict set table [lindex $device 0] $device
    }
    set used {}
    set result {}
    foreach columns [dict get $stick chains] style [dict get $stick rows] {
        if {![dict exists $rows $style]} {
            ::brenk::fail "stick names row style \"$style\" (known: [dict keys $rows])"
        }
        set pnames {}
        set nnames {}
        set gates {}
        foreach column $columns {
            if {[llength $column] != 2} {
                ::brenk::fail "stick column \"$column\" is not a P and an N device"
            }
            lassign $column pname nname
            if {$column eq {- -}} {
                ::brenk::fail "stick column \"$column\" holds no device"
            }
            set columnGates {}
            foreach name $column {
                if {$name eq "-"} continue
                if {![dict exists $table $name]} {
                    ::brenk::fail "stick names device $name, which the recipe lacks"
                }
                if {$name in $used} {
                    ::brenk::fail "stick places device $name twice"
                }
                lappend used $name
                lappend columnGates [lindex [dict get $table $name] 3]
            }
            if {[llength [lsort -unique $columnGates]] != 1} {
                ::brenk::fail "column $pname $nname has gates [join $columnGates { and }]"
            }
            lappend pnames $pname
            lappend nnames $nname
            lappend gates [lindex $columnGates 0]
        }
        foreach side {p n} names [list $pnames $nnames] {
            set present [lsearch -all -inline -not -exact $names -]
            set first [lsearch -not -exact $names -]
            set last [expr {$first + [llength $present] - 1}]
            if {![llength $present] || [lsearch -exact [lrange $names $first $last] -] >= 0} {
                ::brenk::fail "the $side row of chain [join $names] lacks a device inside it"
            }
            set widths [lsort -unique [lmap name $present {lindex [dict get $table $name] 6}]]
            if {[llength $widths] != 1} {
                ::brenk::fail "the $side devices of chain [join $names] differ in width"
            }
            set nets [concat [lrepeat $first {}] [chain_nets $present $table] \
                          [lrepeat [expr {[llength $names] - 1 - $last}] {}]]
            dict set chain $side [dict create nets $nets \
                width [expr {round([lindex $widths 0] * 1000)}] \
                centre [dict get $rows $style $side]]
        }
        dict set chain columns $columns
        dict set chain gates $gates
        dict set chain style $style
        lappend result $chain
    }
    set missing [lsearch -all -inline -not -regexp [dict keys $table] \
                     "^([join $used |])\$"]
    if {[llength $missing]} {
        ::brenk::fail "recipe devices [join $missing] have no place in the stick"
    }

    # Chains set apart by one Metal2 column, as room for a pin
    foreach index [value $stick apart {}] {
        if {![string is digit -strict $index] || $index < 1 || $index >= [llength $result]} {
            ::brenk::fail "stick sets apart chain \"$index\" (1 to [expr {[llength $result] - 1}])"
        }
        lset result $index [dict replace [lindex $result $index] apart 1]
    }
    return $result
}

proc ::brenk::place::nearest_column {x} {
    variable m2_pitch
    return [expr {int(round(double($x) / $m2_pitch)) * $m2_pitch}]
}

# Each chain starts at the first 5 nm step past the one before it at which
# every node that a jumper serves lies within reach of a Metal2 column, and
# a chain set apart starts one Metal2 column further
proc ::brenk::place::positions {chains jumpers} {
    variable edge
    variable pitch
    variable reach
    variable m2_pitch
    variable grid
    set starts {}
    set earliest $edge
    foreach chain $chains index [lsearch -all $chains *] {
        set count [llength [dict get $chain columns]]
        set served [lsort -unique [lmap key $jumpers {
            lassign $key chainIndex node
            if {$chainIndex != $index} continue
            set node
        }]]
        set found ""
        for {set step 0} {$step <= $m2_pitch / $grid} {incr step} {
            set start [expr {$earliest + $grid * $step}]
            set fits 1
            foreach node $served {
                set x [expr {$start + $node * $pitch}]
                if {abs($x - [nearest_column $x]) > $reach} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                set found $start
                break
            }
        }
        if {$found eq ""} {
            ::brenk::fail "chain [expr {$index + 1}]: no position puts its jumper nodes\
                within reach of a Metal2 column"
        }
        if {[dict exists $chain apart]} {
            incr found $m2_pitch
        }
        lappend starts $found
        set earliest [expr {$found + ($count + 1) * $pitch}]
    }
    return $starts
}


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# Tracks by name. The outer tracks sit a fixed distance from the rails, and
# the channel tracks around the middle of the logic rows' channel, one via
# pad and one wire apart.
proc ::brenk::place::levels {chains} {
    variable height
    variable rail
    variable rail_track
    variable pad_short
    variable m1_width
    variable m1_space
    variable bar_space
    variable poly_half
    set pitch [expr {$pad_short + $m1_width / 2 + $m1_space}]
    set ntop {}
    set pbottom {}
    set ptop {}
    foreach chain $chains {
        if {[dict get $chain style] ni {logic raised}} continue
        lappend ntop [expr {[dict get $chain n centre] + [dict get $chain n width] / 2}]
        lappend pbottom [expr {[dict get $chain p centre] - [dict get $chain p width] / 2}]
        lappend ptop [expr {[dict get $chain p centre] + [dict get $chain p width] / 2}]
    }
    if {![llength $ntop]} {
        ::brenk::fail "stick has no chain in a logic row"
    }
    set middle [snap [expr {([tcl::mathfunc::max {*}$ntop] \
                             + [tcl::mathfunc::min {*}$pbottom]) / 2.0}] ceil]
    set top [expr {$height - $rail - $rail_track}]
    return [dict create \
        B1    [expr {$rail + $rail_track}] \
        C1    [expr {$middle - $pitch}] \
        C2    $middle \
        C3    [expr {$middle + $pitch}] \
        T1    [expr {$top - $pitch}] \
        T2    $top \
        above [expr {[tcl::mathfunc::max {*}$ptop] + $bar_space + $poly_half}]]
}

# Tracks in the same gap between rows and rails, bottom to top
proc ::brenk::place::neighbours {track} {
    foreach group {{B1} {C1 C2 C3} {T1 T2}} {
        set index [lsearch -exact $group $track]
        if {$index >= 0} {
            return [list [lrange $group 0 $index-1] [lrange $group $index+1 end]]
        }
    }
    return {{} {}}
}

# Track a node of the net goes to: the net's track nearest the node's row
proc ::brenk::place::target {nets levels net side} {
    set tracks [value [value $nets $net {}] track {}]
    if {![llength $tracks]} {
        return ""
    }
    set row [expr {$side eq "p" ? [dict get $levels T1] : [dict get $levels B1]}]
    set best [lindex $tracks 0]
    foreach track $tracks {
        if {abs([dict get $levels $track] - $row) < abs([dict get $levels $best] - $row)} {
            set best $track
        }
    }
    return $best
}

proc ::brenk::place::value {table key default} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return $default
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Node metal of a diffusion node, as the device generator draws it
proc ::brenk::place::node_metal {x centre width} {
    variable node_half
    variable node_inset
    set half [expr {$width / 2 - $node_inset}]
    return [list [expr {$x - $node_half}] [expr {$centre - $half}] \
                [expr {$x + $node_half}] [expr {$centre + $half}]]
}

proc ::brenk::place::cell_width {chains starts} {
    variable pitch
    variable edge
    variable site
    set right [expr {[lindex $starts end] \
                         + [llength [dict get [lindex $chains end] columns]] * $pitch + $edge}]
    return [expr {int(ceil(double($right) / $site)) * $site}]
}

# Shapes of the whole cell, in nm, kept for the session by devices and
# stick, since a retry or a renamed copy places the same cell again
proc ::brenk::place::plan {recipe stick} {
    variable plans
    set key [list [dict get $recipe devices] $stick]
    if {![dict exists $plans $key]} {
        dict set plans $key [compute $recipe $stick]
    }
    return [dict get $plans $key]
}

proc ::brenk::place::compute {recipe stick} {
    variable site
    variable m2_pitch
    set chains [chains $stick [dict get $recipe devices]]
    set levels [levels $chains]
    set nets [dict get $stick nets]
    dict for {net spec} $nets {
        foreach track [value $spec track {}] {
            if {![dict exists $levels $track] || $track eq "above"} {
                ::brenk::fail "net $net names track \"$track\" (known: B1 C1 C2 C3 T1 T2)"
            }
        }
    }

    # An output pin whose pad finds no room beside its strap is tried once
    # more with its node, like a jumper node, within reach of a Metal2
    # column
    if {[catch {arrange $chains $levels $nets {}} plan options]} {
        if {[dict get $options -errorcode] ne {BRENK OUTPUT}} {
            return -options $options $plan
        }
        set plan [arrange $chains $levels $nets [outputs $chains $nets]]
    }
    set width [dict get $plan width]
    clash [concat [dict get $plan m1] [dict get $plan nodes]]
    foreach column [dict get $plan columns] {
        if {$column < $m2_pitch || $column > $width - $m2_pitch} {
            ::brenk::fail "Metal2 column at [um $column] um lies on the cell edge"
        }
    }
    dict set plan sites [expr {$width / $site}]
    return $plan
}

# Metal1 of two nets closer than the space would short them or break the
# rule, as where two nets share a stretch of one track
proc ::brenk::place::clash {shapes} {
    variable m1_space
    foreach first $shapes index [lsearch -all $shapes *] {
        lassign $first net rect
        foreach second [lrange $shapes $index+1 end] {
            lassign $second other box
            if {$net ne $other && [gap $rect $box] < $m1_space} {
                ::brenk::fail "nets $net and $other come closer than the Metal1\
                    space at [um [lindex $rect 0]] um"
            }
        }
    }
}

# Placement and routing repeat until the nodes that need jumpers stay the
# same, because the chain positions follow those nodes. The EXTRA nodes
# must lie within reach of a Metal2 column too.
proc ::brenk::place::arrange {chains levels nets extra} {
    set jumpers {}
    set settled 0
    for {set round 0} {$round < 4 && !$settled} {incr round} {
        set starts [positions $chains [concat $jumpers $extra]]
        set width [cell_width $chains $starts]
        set found [lsort [route $chains $starts $levels $nets $width 1]]
        set settled [expr {$found eq $jumpers}]
        set jumpers $found
    }
    if {!$settled} {
        ::brenk::fail "chain positions and jumpers do not settle"
    }
    set plan [route $chains $starts $levels $nets $width 0]
    dict set plan width $width
    return $plan
}

# {chain node} of every node whose P and N side both carry an output net
proc ::brenk::place::outputs {chains nets} {
    set found {}
    dict for {net spec} $nets {
        if {[value $spec pin ""] ne "output"} continue
        foreach chain $chains index [lsearch -all $chains *] {
            set number 0
            foreach pnet [dict get $chain p nets] nnet [dict get $chain n nets] {
                if {$pnet eq $net && $nnet eq $net} {
                    lappend found [list $index $number]
                }
                incr number
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# With decideOnly set, returns only the {chain node} keys of the nodes that
# need a jumper
proc ::brenk::place::route {chains starts levels nets width decideOnly} {
    variable state
    variable height
    variable rail
    variable pitch
    variable gate
    variable gate_half
    variable poly_activ
    variable m1_width
    variable pad_long
    variable pad_short

    array unset state
    foreach part {m1 m2 poly pc via1 devices vias pins columns jumpers lone} {
        set state($part) {}
    }
    set state(features) [dict create]
    set state(width) $width

    # Rails
    add m1 VSS [list 0 [expr {-$rail}] $width $rail] template
    add m1 VDD [list 0 [expr {$height - $rail}] $width [expr {$height + $rail}]] template

    # Devices, gate poly and node metal
    set nodes {}
    set gates {}
    foreach chain $chains start $starts index [lsearch -all $chains *] {
        set ny [dict get $chain n centre]
        set py [dict get $chain p centre]
        set nw [dict get $chain n width]
        set pw [dict get $chain p width]
        set x [expr {$start + $gate}]
        foreach column [dict get $chain columns] net [dict get $chain gates] {
            lassign $column pname nname
            set bottom [expr {$ny + $nw / 2}]
            set top [expr {$py - $pw / 2}]
            if {$pname ne "-"} {
                lappend state(devices) [list $pname $x $py]
            } else {
                set top [expr {$top - $poly_activ}]
            }
            if {$nname ne "-"} {
                lappend state(devices) [list $nname $x $ny]
            } else {
                set bottom [expr {$bottom + $poly_activ}]
            }
            add poly $net [list [expr {$x - $gate_half}] $bottom \
                               [expr {$x + $gate_half}] $top]
            lappend gates [list $x $net]
            incr x $pitch
        }
        set x $start
        set number 0
        foreach pnet [dict get $chain p nets] nnet [dict get $chain n nets] {
            foreach side {p n} net [list $pnet $nnet] centre [list $py $ny] width [list $pw $nw] {
                if {$net eq ""} continue
                lappend nodes [list $index $number $x $side $net $centre $width]
                add m1 $net [node_metal $x $centre $width] device
            }
            incr x $pitch
            incr number
        }
    }

    set state(gates) $gates
    set state(nodes) $nodes

    # Rail straps
    foreach node $nodes {
        lassign $node - - x side net centre width
        lassign [node_metal $x $centre $width] x1 y1 x2 y2
        if {$net eq "VDD" && $side eq "p"} {
            add m1 VDD [list $x1 $y1 $x2 $height]
        } elseif {$net eq "VSS" && $side eq "n"} {
            add m1 VSS [list $x1 0 $x2 $y2]
        } elseif {$net in {VDD VSS}} {
            ::brenk::fail "$net reaches the [string toupper $side] row at [um $x] um"
        }
    }

    gate_contacts $gates $nodes $nets $levels

    # Decide each node's way to its track against estimated track lines
    set saved $state(m1)
    dict for {key span} [estimate $nodes $nets $levels] {
        lassign $key net track
        lassign $span x1 x2
        set y [dict get $levels $track]
        add m1 $net [list $x1 [expr {$y - $m1_width / 2}] $x2 [expr {$y + $m1_width / 2}]]
    }
    set decisions [decide $nodes $nets $levels]
    set state(m1) $saved
    if {$decideOnly} {
        return [lmap decision $decisions {
            if {[lindex $decision 0] ne "jumper"} continue
            lrange [lindex $decision 1] 0 1
        }]
    }

    foreach decision $decisions {
        connect {*}$decision $nets $levels
    }
    links $nets $levels

    # Track lines and the Metal1 pads of track vias
    dict for {key span} [spans] {
        lassign $key net track
        lassign $span x1 x2
        set y [dict get $levels $track]
        add m1 $net [wire $x1 $y $x2 $y $m1_width]
    }
    foreach via $state(vias) {
        lassign $via net x y node
        if {$node eq ""} {
            add m1 $net [list [expr {$x - $pad_long}] [expr {$y - $pad_short}] \
                             [expr {$x + $pad_long}] [expr {$y + $pad_short}]]
        }
    }

    pins $nets $levels $chains
    short_lines $levels
    node_pads
    lone_pads
    notches $levels

    return [dict create devices $state(devices) m1 [drawn m1] m2 [drawn m2] \
                poly [drawn poly] pc [drawn pc] via1 [drawn via1] nodes [drawn m1 device] \
                pins $state(pins) jumpers $state(jumpers) \
                columns $state(columns) levels $levels starts $starts]
}

proc ::brenk::place::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc ::brenk::place::feature {net track x kind {from ""}} {
    variable state
    dict lappend state(features) $net [list $track $x $kind $from]
}

# Left and right ends of each net's features on each track
proc ::brenk::place::spans {} {
    variable state
    set lines [dict create]
    dict for {net items} $state(features) {
        foreach item $items {
            lassign $item track x
            widen lines [list $net $track] $x $x
        }
    }
    return $lines
}

proc ::brenk::place::widen {name key x1 x2} {
    upvar 1 $name table
    if {[dict exists $table $key]} {
        lassign [dict get $table $key] old1 old2
        set x1 [expr {min($x1, $old1)}]
        set x2 [expr {max($x2, $old2)}]
    }
    dict set table $key [list $x1 $x2]
}

# A poly contact on the track at every gate of the net, or one on a poly
# bar that joins all its gates, placed as told below
proc ::brenk::place::gate_contacts {gates nodes nets levels} {
    variable state
    variable gate_half
    variable poly_half
    variable gate
    set names [lsort -unique [lmap item $gates {lindex $item 1}]]
    foreach net $names {
        set spec [value $nets $net {}]
        set columns [lmap item $gates {
            if {[lindex $item 1] ne $net} continue
            lindex $item 0
        }]
        set tracks [value $spec track {}]
        set bar [value $spec bar ""]
        if {$bar ni {"" above track}} {
            ::brenk::fail "net $net has bar \"$bar\" (above or track)"
        }
        if {$bar eq "" && [llength $tracks] != 1} {
            ::brenk::fail "net $net drives gates but has no bar and not one track"
        }
        if {$bar eq "track" && [llength $tracks] != 1} {
            ::brenk::fail "net $net has a bar on its track but not one track"
        }
        if {$bar eq ""} {
            foreach x $columns {
                contact $net $x [dict get $levels $tracks]
                feature $net $tracks $x contact
            }
            continue
        }

        # A lone gate on a bar above the P row takes its contact straight
        # over the gate. Otherwise the contact sits midway between the first
        # two gates, or, for a lone gate on a track or a bar marked left or
        # right, on the track over the supply node beside the first gate or
        # the last, since a contact beside an output node would touch its
        # strap.
        set first [lsort -integer $columns]
        set place [value $spec contact middle]
        if {$place ni {middle left right}} {
            ::brenk::fail "net $net has contact \"$place\" (middle, left or right)"
        }
        set left [expr {[lindex $first 0] - $gate}]
        set right [expr {[lindex $first end] + $gate}]
        if {[llength $columns] == 1 && $bar eq "above"} {
            set middle $columns
        } elseif {[llength $columns] == 1 || $place ne "middle"} {
            set middle ""
            set sides [expr {$place eq "right" ? [list $right] : $place eq "left" ? [list $left]
                             : [list $left $right]}]
            foreach x $sides {
                set supplies [lmap node $nodes {
                    if {[lindex $node 2] != $x} continue
                    expr {[lindex $node 4] in {VDD VSS}}
                }]
                if {$supplies eq {1 1}} {
                    set middle $x
                    break
                }
            }
            if {$middle eq ""} {
                ::brenk::fail "net $net: the bar to its gates has no supply node beside them"
            }
            lappend columns $middle
        } else {
            set middle [snap [expr {([lindex $first 0] + [lindex $first 1]) / 2.0}] ceil]
        }
        set x1 [tcl::mathfunc::min {*}$columns]
        set x2 [tcl::mathfunc::max {*}$columns]
        foreach item $gates {
            lassign $item x other
            if {$other ne $net && $x > $x1 && $x < $x2} {
                ::brenk::fail "the poly bar of $net crosses the gate of $other"
            }
        }
        set level [expr {$bar eq "above" ? [dict get $levels above] \
                             : [dict get $levels $tracks]}]
        add poly $net [list [expr {$x1 - $gate_half}] [expr {$level - $poly_half}] \
                           [expr {$x2 + $gate_half}] [expr {$level + $poly_half}]]
        contact $net $middle $level
        if {$bar eq "above"} {
            set state(above,$net) [list $middle $level]
        } else {
            feature $net $tracks $middle contact
        }
    }
}

proc ::brenk::place::contact {net x y} {
    variable poly_half
    variable pc_long
    variable contact
    add poly $net [list [expr {$x - $poly_half}] [expr {$y - $poly_half}] \
                       [expr {$x + $poly_half}] [expr {$y + $poly_half}]]
    add m1 $net [list [expr {$x - $pc_long}] [expr {$y - $contact}] \
                     [expr {$x + $pc_long}] [expr {$y + $contact}]]
    add pc $net [list [expr {$x - $contact}] [expr {$y - $contact}] \
                     [expr {$x + $contact}] [expr {$y + $contact}]]
}

# Track lines as far as the contacts and the nodes that will reach them
proc ::brenk::place::estimate {nodes nets levels} {
    variable state
    variable pc_long
    variable pad_long
    set table [dict create]
    dict for {net items} $state(features) {
        foreach item $items {
            lassign $item track x
            widen table [list $net $track] [expr {$x - $pc_long}] [expr {$x + $pc_long}]
        }
    }
    foreach node $nodes {
        lassign $node - - x side net
        set track [target $nets $levels $net $side]
        if {$track ne ""} {
            widen table [list $net $track] [expr {$x - $pad_long}] [expr {$x + $pad_long}]
        }
    }
    return $table
}

# Nodes of one net in one column reach the net's track in Metal1 when
# nothing of another net lies in the way. Otherwise one jumper serves them
# all. A net with no track joins its N and P node by a strap.
proc ::brenk::place::decide {nodes nets levels} {
    variable m1_width
    set groups [dict create]
    set counts [dict create]
    foreach node $nodes {
        lassign $node index number x side net
        if {$net in {VDD VSS}} continue
        dict lappend groups [list $index $number $net] $node
        dict incr counts $net
    }
    set decisions {}
    dict for {key group} $groups {
        set net [lindex $key 2]
        set x [lindex $group 0 2]
        set tracks [value [value $nets $net {}] track {}]

        # A node between two series devices is joined by its diffusion
        # alone, and gets a pad after the routing
        if {![llength $tracks] && [dict get $counts $net] == 1} {
            lappend decisions [list lone $key $group {}]
            continue
        }
        if {![llength $tracks]} {
            if {[lsort [lmap node $group {lindex $node 3}]] ne {n p}} {
                ::brenk::fail "net $net has a lone node at [um $x] um and no track"
            }
            lappend decisions [list strap $key $group {}]
            continue
        }
        set direct {}
        foreach node $group {
            lassign $node - - x side - centre
            set track [target $nets $levels $net $side]
            set rect [wire $x $centre $x [dict get $levels $track] $m1_width]
            dict set direct $side [expr {[clear $rect $net] ? $track : ""}]
        }
        set kind [expr {"" in [dict values $direct] ? "jumper" : "direct"}]
        lappend decisions [list $kind $key $group $direct]
    }
    return $decisions
}

proc ::brenk::place::connect {kind key group direct nets levels} {
    variable state
    variable pad_long
    variable pad_short
    variable m1_space
    lassign $key index number net
    set x [lindex $group 0 2]
    switch -- $kind {
        lone {
            lappend state(lone) [lindex $group 0]
        }
        strap {
            set metals [lmap node $group {
                lassign $node - - x - - centre width
                node_metal $x $centre $width
            }]
            set y1 [tcl::mathfunc::min {*}[lmap metal $metals {lindex $metal 3}]]
            set y2 [tcl::mathfunc::max {*}[lmap metal $metals {lindex $metal 1}]]
            set rect [list [lindex $metals 0 0] $y1 [lindex $metals 0 2] $y2]
            if {![clear $rect $net]} {
                ::brenk::fail "net $net: the strap at [um $x] um is blocked"
            }
            add m1 $net $rect
            set state(strap,$net) $group
        }
        direct {
            foreach node $group {
                lassign $node - - x side - centre
                vertical $net $x $centre [dict get $direct $side] $levels
            }
            if {[llength $group] == 2} {
                set state(strap,$net) $group
            }
        }
        jumper {
            lappend state(jumpers) [list $index $number]
            set column [nearest_column $x]
            set track [target $nets $levels $net [lindex $group 0 3]]
            set level [dict get $levels $track]

            # A track via this close to a node via would leave a Metal1
            # gap under the space rule, so that node takes Metal1 instead.
            # With jumper node, a node with a clear way always does, which
            # leaves the channel beside it free of via pads.
            set ys {}
            set crowded ""
            foreach node $group {
                lassign $node - - nx side - centre
                lappend ys $centre
                lappend state(vias) [list $net $column $centre $nx $side]
                if {abs($level - $centre) < $pad_long + $pad_short + $m1_space} {
                    set crowded $node
                }
            }
            set way [value [value $nets $net {}] jumper track]
            if {$way ni {track node}} {
                ::brenk::fail "net $net has jumper \"$way\" (track or node)"
            }
            if {$crowded eq "" && $way eq "node"} {
                foreach node $group {
                    if {[dict get $direct [lindex $node 3]] ne ""} {
                        set crowded $node
                        break
                    }
                }
            }
            if {$crowded eq ""} {
                lappend ys $level
                lappend state(vias) [list $net $column $level "" ""]
                feature $net $track $column via
            } else {
                lassign $crowded - - nx side - centre
                if {[dict get $direct $side] eq ""} {
                    ::brenk::fail "net $net: the track via at [um $column] um crowds a\
                        node via that has no Metal1 way to the track"
                }
                vertical $net $nx $centre $track $levels
            }
            jumper $net $column $ys
        }
    }
}

proc ::brenk::place::vertical {net x centre track levels} {
    variable m1_width
    set level [dict get $levels $track]
    add m1 $net [wire $x $centre $x $level $m1_width]
    feature $net $track $x vertical [expr {$centre < $level ? "below" : "above"}]
}

proc ::brenk::place::jumper {net column ys} {
    variable state
    variable m2_width
    variable pad_long
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad_long}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad_long}]
    if {![free $column $y1 $y2]} {
        ::brenk::fail "net $net: Metal2 column at [um $column] um is taken"
    }
    lappend state(columns) $column
    add m2 $net [list [expr {$column - $m2_width / 2}] $y1 \
                     [expr {$column + $m2_width / 2}] $y2]
}

# A Metal2 column is free between two heights when no jumper on it comes
# within the Metal2 space
proc ::brenk::place::free {column y1 y2} {
    variable state
    variable m2_space
    foreach shape $state(m2) {
        lassign $shape - box
        lassign $box x1 low x2 high
        if {$x1 < $column && $x2 > $column && $y1 < $high + $m2_space
                && $y2 > $low - $m2_space} {
            return 0
        }
    }
    return 1
}

# A net on two tracks gets a jumper between them, on the free column
# nearest the middle of the stretch the two lines share
proc ::brenk::place::links {nets levels} {
    variable state
    variable m2_pitch
    variable pad_long
    set lines [spans]
    dict for {net spec} $nets {
        set tracks [value $spec track {}]
        if {[llength $tracks] < 2} continue
        if {[llength $tracks] > 2} {
            ::brenk::fail "net $net names more than two tracks"
        }
        foreach track $tracks {
            if {![dict exists $lines [list $net $track]]} {
                ::brenk::fail "net $net has nothing on track $track"
            }
        }
        lassign $tracks first second
        lassign [dict get $lines [list $net $first]] a1 a2
        lassign [dict get $lines [list $net $second]] b1 b2
        set low [expr {max($a1, $b1)}]
        set high [expr {min($a2, $b2)}]
        set y1 [dict get $levels $first]
        set y2 [dict get $levels $second]
        set bottom [expr {min($y1, $y2) - $pad_long}]
        set top [expr {max($y1, $y2) + $pad_long}]
        set best ""
        for {set column [expr {int(ceil(double($low) / $m2_pitch)) * $m2_pitch}]} \
                {$column <= $high} {incr column $m2_pitch} {
            if {![free $column $bottom $top]} continue
            set distance [expr {abs(2 * $column - $low - $high)}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $column $distance]
            }
        }
        if {$best eq ""} {
            ::brenk::fail "net $net: no free Metal2 column joins tracks $first and $second"
        }
        set column [lindex $best 0]
        jumper $net $column [list $y1 $y2]
        foreach track $tracks {
            lappend state(vias) [list $net $column [dict get $levels $track] "" ""]
            feature $net $track $column via
        }
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Each pin is one rectangle of its net's Metal1 that holds a Via1. A track
# pin is the tallest Via1 pad on a free Metal2 column along its track. A pad
# pin is a Via1 pad over its contact, up to the rail's space. An output pin
# is a pad beside the output strap.
proc ::brenk::place::pins {nets levels chains} {
    dict for {net spec} $nets {
        switch -- [value $spec pin ""] {
            "" {}
            track  {track_pin $net [value $spec track {}] $levels}
            pad    {pad_pin $net}
            above  {above_pin $net $levels}
            output {output_pin $net $chains}
            default {
                ::brenk::fail "net $net has pin \"[dict get $spec pin]\" (track, pad, above or output)"
            }
        }
    }
}

proc ::brenk::place::track_pin {net tracks levels} {
    variable state
    variable m2_pitch
    variable pad_long
    variable pad_short
    variable pc_long
    variable m1_width
    if {[llength $tracks] != 1} {
        ::brenk::fail "net $net: a track pin needs one track"
    }
    set level [dict get $levels $tracks]
    set key [list $net $tracks]
    set lines [spans]
    if {![dict exists $lines $key]} {
        ::brenk::fail "net $net has nothing on its pin track"
    }
    lassign [dict get $lines $key] x1 x2
    set half [expr {$m1_width / 2}]
    foreach item [dict get $state(features) $net] {
        lassign $item track x kind
        if {$track eq $tracks && $kind eq "contact"} {
            set half [expr {max($half, $pc_long)}]
        }
    }
    set left [expr {$x1 - $half}]
    set right [expr {$x2 + $half}]

    # Via1 pads on free columns, grown over free neighbouring tracks. A
    # line too short for a pad, as of a lone gate contact, takes a pad on a
    # column beside it, stretched over the line, and a lone pad is widened
    # to the Metal1 area.
    lassign [neighbours $tracks] below above
    set best ""
    set candidates {}
    set column [expr {int(ceil(double($left + $pad_long) / $m2_pitch)) * $m2_pitch}]
    for {} {$column + $pad_long <= $right} {incr column $m2_pitch} {
        lappend candidates $column
    }
    set stretch [expr {![llength $candidates]}]
    if {$stretch} {
        set first [expr {int(floor(double($left - $pad_long) / $m2_pitch)) * $m2_pitch}]
        set last [expr {int(ceil(double($right + $pad_long) / $m2_pitch)) * $m2_pitch}]
        for {set column $first} {$column <= $last} {incr column $m2_pitch} {
            lappend candidates $column
        }
    }
    foreach column $candidates {
        if {$column in $state(columns) || $column < $m2_pitch
                || $column > $state(width) - $m2_pitch} continue
        set pad [list [expr {$column - $pad_long}] [expr {$level - $pad_short}] \
                     [expr {$column + $pad_long}] [expr {$level + $pad_short}]]
        if {$stretch} {
            lset pad 0 [expr {min($column - $pad_long, $left)}]
            lset pad 2 [expr {max($column + $pad_long, $right)}]
        }
        if {![clear $pad $net]} continue
        foreach track [lreverse $below] {
            set grown [lreplace $pad 1 1 [expr {[dict get $levels $track] - $pad_short}]]
            if {![clear $grown $net]} break
            set pad $grown
        }
        foreach track $above {
            set grown [lreplace $pad 3 3 [expr {[dict get $levels $track] + $pad_short}]]
            if {![clear $grown $net]} break
            set pad $grown
        }
        if {$stretch} {
            set pad [widen_pad $pad $net]
            if {$pad eq ""} continue
        }
        lassign $pad px1 py1 px2 py2
        set area [expr {($px2 - $px1) * ($py2 - $py1)}]
        if {$best eq "" || $area > [lindex $best 0]} {
            set best [list $area $pad $column]
        }
    }

    # The pin is the tallest pad alone, because every other candidate that
    # OpenROAD's pin access weighs along a long pin costs it time in every
    # placement
    if {$best eq ""} {
        ::brenk::fail "net $net: no free Metal2 column along its pin track"
    }
    lassign $best - pad column
    lassign $pad px1 py1 px2 py2

    # A pad that could not grow over another track holds one Via1 height
    # only, which leaves OpenROAD a single access point in some placements.
    # It spans the two nearest free columns instead, one column further out
    # at most, and may pass under a jumper between them. The pin is then the
    # whole pad.
    if {$py2 - $py1 == 2 * $pad_short} {
        set free {}
        set low [expr {[lindex $candidates 0] - $m2_pitch}]
        set high [expr {[lindex $candidates end] + $m2_pitch}]
        for {set place $low} {$place <= $high} {incr place $m2_pitch} {
            if {$place ni $state(columns) && $place >= $m2_pitch
                    && $place <= $state(width) - $m2_pitch} {
                lappend free $place
            }
        }
        set pairs {}
        foreach first $free index [lsearch -all $free *] {
            foreach second [lrange $free $index+1 end] {
                set start [expr {min($first - $pad_long, $left)}]
                set end [expr {max($second + $pad_long, $right)}]
                lappend pairs [list [expr {$end - $start}] [list $start $py1 $end $py2]]
            }
        }
        foreach pair [lsort -integer -index 0 $pairs] {
            set rect [lindex $pair 1]
            if {[clear $rect $net]} {
                add m1 $net $rect
                lappend state(pins) [list $net {*}$rect]
                return
            }
        }
    }
    add m1 $net $pad
    lappend state(pins) [list $net [expr {max($px1, $column - $pad_long)}] $py1 \
                             [expr {min($px2, $column + $pad_long)}] $py2]
}

# A track line that is one gate contact alone, as where a net takes its
# pin above the P row, is widened to the Metal1 area
proc ::brenk::place::short_lines {levels} {
    variable state
    variable pc_long
    variable pad_short
    variable m1_area
    dict for {key span} [spans] {
        lassign $key net track
        lassign $span x1 x2
        if {$x1 != $x2} continue
        set kinds [lmap item [dict get $state(features) $net] {
            if {[lindex $item 0] ne $track} continue
            lindex $item 2
        }]
        if {[lsort -unique $kinds] ne "contact"} continue

        # A pin pad on the track is stretched over the contact already
        set level [dict get $levels $track]
        set pinned 0
        foreach pin $state(pins) {
            lassign $pin other - py1 - py2
            if {$other eq $net && $py1 <= $level && $py2 >= $level} {
                set pinned 1
            }
        }
        if {$pinned} continue
        set pad [widen_pad [list [expr {$x1 - $pc_long}] [expr {$level - $pad_short}] \
                                [expr {$x1 + $pc_long}] [expr {$level + $pad_short}]] $net]
        if {$pad eq ""} {
            ::brenk::fail "net $net: the lone contact at [um $x1] um has no room for\
                the Metal1 area"
        }
        add m1 $net $pad
    }
}

# A pad widened in steps of the grid, to both sides and then to either, until
# it meets the Metal1 area; empty when it cannot
proc ::brenk::place::widen_pad {pad net} {
    variable m1_area
    variable grid
    lassign $pad x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set width [snap [expr {double($m1_area) / $height}] ceil]
    set extra [expr {$width - ($x2 - $x1)}]
    if {$extra <= 0} {
        return $pad
    }
    set half [snap [expr {$extra / 2.0}] ceil]
    foreach rect [list \
            [list [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2] \
            [list [expr {$x1 - $extra}] $y1 $x2 $y2] \
            [list $x1 $y1 [expr {$x2 + $extra}] $y2]] {
        if {[clear $rect $net]} {
            return $rect
        }
    }
    return ""
}

# A net contacted on a track may take its pin above the P row instead,
# through a second contact on the poly of one of its gates, as a pad pin
# does. The gate must have no VDD node beside it, whose strap would cross
# the pad, and the first gate from the left with room is taken.
proc ::brenk::place::above_pin {net levels} {
    variable state
    variable gate
    set level [dict get $levels above]
    foreach item [lsort -integer -index 0 $state(gates)] {
        lassign $item x other
        if {$other ne $net} continue
        set beside [lmap node $state(nodes) {
            lassign $node - - nx side nnet
            if {$side ne "p" || abs($nx - $x) != $gate} continue
            set nnet
        }]
        if {"VDD" in $beside} continue
        set saved [array get state]
        contact $net $x $level
        set state(above,$net) [list $x $level]
        if {![catch {pad_pin $net}]} {
            return
        }
        array unset state
        array set state $saved
    }
    ::brenk::fail "net $net: no gate has room for a pin above the P row"
}

proc ::brenk::place::pad_pin {net} {
    variable state
    variable height
    variable rail
    variable m1_space
    variable contact
    variable pad_long
    variable pc_long
    if {![info exists state(above,$net)]} {
        ::brenk::fail "net $net: a pad pin needs a poly bar above the P row"
    }
    lassign $state(above,$net) x level
    set y1 [expr {$level - $contact}]
    set y2 [expr {$height - $rail - $m1_space}]
    set left [expr {$m1_space / 2}]
    set right [expr {$state(width) - $m1_space / 2}]
    foreach shape $state(m1) {
        lassign $shape other box
        lassign $box bx1 by1 bx2 by2
        if {$other eq $net || $by1 >= $y2 + $m1_space || $by2 <= $y1 - $m1_space} {
            continue
        }
        if {$bx2 <= $x} {
            set left [expr {max($left, $bx2 + $m1_space)}]
        } elseif {$bx1 >= $x} {
            set right [expr {min($right, $bx1 - $m1_space)}]
        } else {
            ::brenk::fail "net $net: [lindex $shape 0] lies over the pin contact"
        }
    }

    # A Via1 pad on the column nearest the contact, joined to the contact.
    # The pin is the pad alone, since a pin wider than the pad gives
    # OpenROAD more candidate vias to try.
    set column [nearest_column $x]
    set x1 [expr {min($column - $pad_long, $x - $pc_long)}]
    set x2 [expr {max($column + $pad_long, $x + $pc_long)}]
    set pad [list $x1 $y1 $x2 $y2]
    if {$x1 < $left || $x2 > $right || ![clear $pad $net]} {
        ::brenk::fail "net $net: no room for the pin pad at [um $column] um"
    }
    add m1 $net $pad
    lappend state(pins) [list $net [expr {$column - $pad_long}] $y1 \
                             [expr {$column + $pad_long}] $y2]
}

proc ::brenk::place::output_pin {net chains} {
    variable state
    variable pin_inset
    variable pad_short
    variable node_half
    if {![info exists state(strap,$net)]} {
        ::brenk::fail "net $net: an output pin needs its N and P node in one column"
    }
    set group $state(strap,$net)
    set x [lindex $group 0 2]
    set index [lindex $group 0 0]
    set chain [lindex $chains $index]
    set y1 [expr {[dict get $chain n centre] + [dict get $chain n width] / 2 + $pin_inset}]
    set y2 [expr {[dict get $chain p centre] - [dict get $chain p width] / 2 - $pin_inset}]
    set column [nearest_column $x]
    set pad [list [expr {$column - $pad_short}] $y1 [expr {$column + $pad_short}] $y2]
    if {![clear $pad $net]} {
        return -code error -errorcode {BRENK OUTPUT} \
            "brenk: net $net: no room for the output pin pad"
    }
    add m1 $net $pad
    lappend state(pins) [list $net [expr {min($column - $pad_short, $x - $node_half)}] $y1 \
                             [expr {max($column + $pad_short, $x + $node_half)}] $y2]
}

# ----------------------------------------------------------------------------
# Via pads on nodes
# ----------------------------------------------------------------------------

# A pad that carries only a via is too small for the Metal1 area rule. It
# grows away from the channel, else to the left, else to the right, into
# the first side that keeps the space to other nets.
proc ::brenk::place::node_pads {} {
    variable state
    variable pad_long
    variable pad_short
    variable node_half
    variable m1_area
    variable m2_width
    variable cut_half
    set bases {}
    foreach via $state(vias) {
        lassign $via net x y node side
        if {$node eq ""} continue
        set base [list [snap [expr {min($x - $pad_short, $node - $node_half)}] floor] \
                      [expr {$y - $pad_long}] \
                      [snap [expr {max($x + $pad_short, $node + $node_half)}] ceil] \
                      [expr {$y + $pad_long}]]
        lappend bases [llength $state(m1)]
        add m1 $net $base
    }
    set count 0
    foreach via $state(vias) {
        lassign $via net x y node side
        if {$node ne ""} {
            set slot [lindex $bases $count]
            incr count
            lassign [lindex $state(m1) $slot 1] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            if {$width * $height < $m1_area} {
                set state(m1) [lreplace $state(m1) $slot $slot [list $net {0 0 0 0} drawn]]
                set grown ""
                foreach direction [list [expr {$side eq "p" ? "up" : "down"}] left right] {
                    set tall [expr {max($height, double($m1_area) / $width)}]
                    set wide [expr {max($width, double($m1_area) / $height)}]
                    switch -- $direction {
                        up    {set rect [list $x1 $y1 $x2 [snap [expr {$y1 + $tall}] ceil]]}
                        down  {set rect [list $x1 [snap [expr {$y2 - $tall}] floor] $x2 $y2]}
                        left  {set rect [list [snap [expr {$x2 - $wide}] floor] $y1 $x2 $y2]}
                        right {set rect [list $x1 $y1 [snap [expr {$x1 + $wide}] ceil] $y2]}
                    }
                    if {[clear $rect $net]} {
                        set grown $rect
                        break
                    }
                }
                if {$grown eq ""} {
                    ::brenk::fail "net $net: the via pad at [um $x] um has no room to grow\
                        to the Metal1 area"
                }
                set state(m1) [lreplace $state(m1) $slot $slot [list $net $grown drawn]]
            }
        }
        add m2 $net [list [expr {$x - $m2_width / 2}] [expr {$y - $pad_long}] \
                         [expr {$x + $m2_width / 2}] [expr {$y + $pad_long}]]
        add via1 $net [list [expr {$x - $cut_half}] [expr {$y - $cut_half}] \
                           [expr {$x + $cut_half}] [expr {$y + $cut_half}]]
    }
}

# The node metal of a node joined by diffusion alone is too small for the
# Metal1 area rule. It widens as far as the shapes beside it allow, then
# lengthens away from the channel, else into it.
proc ::brenk::place::lone_pads {} {
    variable state
    variable m1_area
    variable node_half
    variable grid
    foreach node $state(lone) {
        lassign $node - - x side net centre width
        lassign [node_metal $x $centre $width] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {($x2 - $x1) * $height >= $m1_area} continue
        set pad ""
        set away [expr {$side eq "p" ? "up" : "down"}]
        set toward [expr {$side eq "p" ? "down" : "up"}]
        foreach direction [list $away $toward] {
            set half [snap [expr {double($m1_area) / $height / 2}] ceil]
            for {} {$half >= $node_half && $pad eq ""} {incr half -$grid} {
                set length [snap [expr {double($m1_area) / (2 * $half)}] ceil]
                if {$direction eq "up"} {
                    set rect [list [expr {$x - $half}] $y1 [expr {$x + $half}] \
                                  [expr {max($y2, $y1 + $length)}]]
                } else {
                    set rect [list [expr {$x - $half}] [expr {min($y1, $y2 - $length)}] \
                                  [expr {$x + $half}] $y2]
                }
                if {[clear $rect $net]} {
                    set pad $rect
                }
            }
        }
        if {$pad eq ""} {
            ::brenk::fail "net $net: the lone node at [um $x] um has no room\
                for its Metal1 area"
        }
        add m1 $net $pad
    }
}

# ----------------------------------------------------------------------------
# Notches
# ----------------------------------------------------------------------------

# Where two shapes of a net stand out of a track line on the same side
# closer than the Metal1 space, the notch between them is filled to the
# shallower of the two
proc ::brenk::place::notches {levels} {
    variable state
    variable m1_width
    variable m1_space
    set fills {}
    dict for {key span} [spans] {
        lassign $key net track
        lassign $span x1 x2
        set level [dict get $levels $track]
        set bottom [expr {$level - $m1_width / 2}]
        set top [expr {$level + $m1_width / 2}]
        set below {}
        set above {}
        foreach shape $state(m1) {
            lassign $shape other box
            if {$other ne $net} continue
            lassign $box bx1 by1 bx2 by2
            if {$by1 > $top || $by2 < $bottom || $bx2 < $x1 - $m1_space || $bx1 > $x2 + $m1_space} {
                continue
            }
            if {$by1 < $bottom} {
                lappend below [list $bx1 $bx2 [expr {$bottom - $by1}]]
            }
            if {$by2 > $top} {
                lappend above [list $bx1 $bx2 [expr {$by2 - $top}]]
            }
        }
        foreach side {below above} items [list $below $above] {
            set items [lsort -integer -index 0 $items]
            foreach first [lrange $items 0 end-1] second [lrange $items 1 end] {
                lassign $first - end depth
                lassign $second start - other
                set gap [expr {$start - $end}]
                if {$gap <= 0 || $gap >= $m1_space} continue
                set depth [expr {min($depth, $other)}]
                if {$side eq "below"} {
                    lappend fills [list $net [list $end [expr {$bottom - $depth}] $start $bottom]]
                } else {
                    lappend fills [list $net [list $end $top $start [expr {$top + $depth}]]]
                }
            }
        }
    }
    foreach fill $fills {
        add m1 {*}$fill
    }
}
