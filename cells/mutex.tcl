# ============================================================================
# mutex.tcl   Seitz mutual-exclusion element: recipe, stick and arcs
# ============================================================================

namespace eval ::brenk::cells::mutex {
    # Latch and filter, and the inverter that drives each output stage,
    # all in raised rows
    variable wn 0.40
    variable wp 0.50

    # Output stage by drive, in fingers of the wide row. A grant must pass
    # 90 % of VDD within 2 ns of the later request into 0.3 pF at the slow
    # corner, metastable start included.
    variable drives {
        1   {n 0.74  p 1.22  fingers 4}
    }

    # Statetable nodes, one for each grant
    variable nodes {IG1 IG2}
}

proc ::brenk::cells::mutex::variants {} {
    variable drives
    return [lmap drive [dict keys $drives] {string cat mutex_x $drive}]
}

proc ::brenk::cells::mutex::ports {option} {
    return {r1 r2 g1 g2 VDD VSS}
}

# A grant follows its own request while the other request is low. With both
# requests high the grant already given holds, and a tie from both low goes
# to r1, so that a simulation never holds both grants low for good.
proc ::brenk::cells::mutex::function {option} {
    variable nodes
    lassign $nodes first second
    set rows [list \
        {L L : - - : L L} \
        {H L : - - : H L} \
        {L H : - - : L H} \
        {H H : L L : H L} \
        {H H : H L : N N} \
        {H H : L H : N N} \
        {H H : H H : X X}]
    return [dict create kind table inputs {r1 r2} nodes $nodes \
        outputs [list g1 $first g2 $second] rows $rows]
}

# ----------------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------------

# n1 = nand(r1, n2) and n2 = nand(r2, n1). The filter passes n2 to f1 only
# once n1 has fallen a PMOS threshold below it, so f1 stays low while the
# latch is metastable. The inverter h1 and the output stage restore the
# sense, so that g1 is high when r1 holds the grant. MPh1 and MNh1 name
# the supplies as drains and MPh2 and MNh2 name h2, and the placer puts a
# lone device's source on the left, so that h1 and h2 each face their
# output stage. The fingers of each output stage alternate their drain and
# source, so that neighbours share every other node.
proc ::brenk::cells::mutex::recipe {option} {
    variable wn
    variable wp
    variable drives
    namespace import -force ::brenk::recipe::device
    set stage [dict get $drives [dict get $option drive]]

    set devices [list \
        [device MPr1 p VDD r1 n1 $wp] \
        [device MPx1 p n1 n2 VDD $wp] \
        [device MNr1 n n1 r1 s1 $wn] \
        [device MNx1 n s1 n2 VSS $wn] \
        [device MPr2 p n2 r2 VDD $wp] \
        [device MPx2 p VDD n1 n2 $wp] \
        [device MNr2 n n2 r2 s2 $wn] \
        [device MNx2 n s2 n1 VSS $wn] \
        [device MPf1 p f1 n1 n2 $wp] \
        [device MNf1 n f1 n1 VSS $wn] \
        [device MPf2 p f2 n2 n1 $wp] \
        [device MNf2 n f2 n2 VSS $wn] \
        [device MPh1 p VDD f1 h1 $wp] \
        [device MNh1 n VSS f1 h1 $wn] \
        [device MPh2 p h2 f2 VDD $wp] \
        [device MNh2 n h2 f2 VSS $wn]]
    foreach side {1 2} {
        set odd 1
        foreach name [finger_names $side [dict get $stage fingers]] {
            lassign $name pname nname
            if {$odd} {
                lappend devices [device $pname p g$side h$side VDD [dict get $stage p]] \
                                [device $nname n g$side h$side VSS [dict get $stage n]]
            } else {
                lappend devices [device $pname p VDD h$side g$side [dict get $stage p]] \
                                [device $nname n VSS h$side g$side [dict get $stage n]]
            }
            set odd [expr {!$odd}]
        }
    }
    return $devices
}

proc ::brenk::cells::mutex::finger_names {side count} {
    set names {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend names [list MPg${side}_$finger MNg${side}_$finger]
    }
    return $names
}

# ----------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------

# Output stages at the cell ends, each with its inverter inside it and the
# latch halves in the middle. Each half keeps its filter on the outer side,
# next to the inverter that the filter drives. The wide rows leave only C2
# free in the channel, so the nets of an output stage take C2. The inputs
# lie between the lines of n1 and n2, and the half that holds r1 is set
# apart by one column so that its pin finds a second free column.
proc ::brenk::cells::mutex::stick {recipe} {
    variable drives
    set count [dict get $drives [dict get $recipe drive] fingers]
    set first [finger_names 1 $count]
    set second [finger_names 2 $count]
    set chains [list \
        $first \
        {{MPh1 MNh1}} \
        {{MPf1 MNf1} {MPx2 MNx2} {MPr2 MNr2}} \
        {{MPr1 MNr1} {MPx1 MNx1} {MPf2 MNf2}} \
        {{MPh2 MNh2}} \
        $second]
    set nets [dict create \
        r1 {track C2 pin track} \
        r2 {track C2 pin track} \
        n1 {track C1 bar track contact middle jumper node} \
        n2 {track C3 bar track contact middle jumper node} \
        f1 {track C2 bar track contact right} \
        f2 {track C2 bar track contact left} \
        h1 {track C2 bar track contact right} \
        h2 {track C2 bar track contact left} \
        g1 {track C2 pin output} \
        g2 {track C2 pin output}]
    return [dict create chains $chains apart {3} \
        rows {wide raised raised raised raised wide} nets $nets]
}

# ----------------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------------

# A grant rises from its own request while the other request is low, and
# falls with it. A grant held against a waiting request falls when its
# request falls, and the waiting grant rises from that same edge. Every arc
# starts with the other request low, so that the grants are set; a waiting
# request rises as a side move before the edge.
proc ::brenk::cells::mutex::arcs {recipe} {
    set arcs {}
    foreach pin {r1 r2} other {r2 r1} output {g1 g2} waiting {g2 g1} {
        foreach edge {rise fall} from {0 1} {
            lappend arcs [dict create pin $pin edge $edge output $output \
                              output_edge $edge start [list $pin $from $other 0] \
                              side [list $other 0]]
        }
        lappend arcs [dict create pin $pin edge fall output $output \
                          output_edge fall start [list $pin 1 $other 0] \
                          side [list $other 1]]
        lappend arcs [dict create pin $pin edge fall output $waiting \
                          output_edge rise start [list $pin 1 $other 0] \
                          side [list $other 1]]
    }
    return $arcs
}
