# ============================================================================
# celem_dpl.tcl   DPL C-element family: recipe, stick and arcs
# ============================================================================

namespace eval ::brenk::cells::celem_dpl {
    # Output stage by drive. Drive 1 is the output inverter of the kit's
    # sg13g2_inv_1, so that a cell of drive 1 compares with the kit's _1
    # cells. Fingers are repeated devices, never m=.
    variable drives {
        1   {n 0.74  p 1.12  fingers 1}
    }

    # Logic devices
    variable wn 0.40
    variable wp 0.36
}

proc ::brenk::cells::celem_dpl::variants {} {
    variable drives
    return [lmap drive [dict keys $drives] {string cat dpl2_x $drive}]
}

proc ::brenk::cells::celem_dpl::ports {option} {
    ::brenk::recipe::celem_ports $option
}

proc ::brenk::cells::celem_dpl::function {option} {
    ::brenk::recipe::celem_function $option
}

proc ::brenk::cells::celem_dpl::output_names {drive} {
    variable drives
    set names {}
    for {set finger 1} {$finger <= [dict get $drives $drive fingers]} {incr finger} {
        set suffix [expr {$finger == 1 ? "" : $finger}]
        lappend names [list MPo$suffix MNo$suffix]
    }
    return $names
}

# ----------------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------------

# The carry multiplexer of the DPL adder with its carry input tied to its
# own state: x = qi ? nor(a, b) : nand(a, b), q = not x. The select pair
# (qi, sn) comes from its own inverters on x, never from the loaded pin q.
# Taking the select complement from x itself leaves x stuck near 0.6 V
# until qi flips, because the gate that passes the new level turns off as
# x moves.
proc ::brenk::cells::celem_dpl::recipe {option} {
    variable drives
    variable wn
    variable wp
    namespace import -force ::brenk::recipe::device
    lassign [dict get $option inputs] a b
    set an ${a}_n
    set bn ${b}_n
    set drive [dict get $option drive]
    set devices [list \
        [device MPia p $an $a VDD $wp] \
        [device MNia n $an $a VSS $wn] \
        [device MPib p $bn $b VDD $wp] \
        [device MNib n $bn $b VSS $wn] \
        [device MPn1 p nand $an $bn $wp] \
        [device MNn1 n nand $b $an $wn] \
        [device MPn2 p nand $a $an $wp] \
        [device MNn2 n nand $bn $bn $wn] \
        [device MNr1 n nor $an $bn $wn] \
        [device MPr1 p nor $b $an $wp] \
        [device MNr2 n nor $a $an $wn] \
        [device MPr2 p nor $bn $bn $wp] \
        [device MPm1 p x sn nor $wp] \
        [device MNm1 n x qi nor $wn] \
        [device MPm2 p x qi nand $wp] \
        [device MNm2 n x sn nand $wn] \
        [device MPs p sn qi VDD $wp] \
        [device MNs n sn qi VSS $wn] \
        [device MPf p qi x VDD $wp] \
        [device MNf n qi x VSS $wn] \
    ]
    set stage [dict get $drives $drive]
    foreach pair [output_names $drive] {
        lassign $pair pname nname
        lappend devices [device $pname p q x VDD [dict get $stage p]] \
                        [device $nname n q x VSS [dict get $stage n]]
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------

# Columns left to right, one chain of shared diffusion per list, and the
# Metal1 track of each net by name. The x bar runs in the channel from the
# select inverter into the output stage.
proc ::brenk::cells::celem_dpl::stick {recipe} {
    lassign [dict get $recipe inputs] a b
    set chains [list \
        {{MPib MNib} {MPia MNia} {MPn2 MNr2} {MPn1 MNr1} {MPr2 MNn2} {MPr1 MNn1}} \
        {{MPm1 MNm2} {MPm2 MNm1}} \
        {{MPs MNs} {MPf MNf}} \
        [output_names [dict get $recipe drive]]]
    set nets [dict create \
        $a      {bar above pin pad} \
        $b      {track C3 pin track} \
        ${a}_n  {track C2} \
        ${b}_n  {track C1} \
        nand    {track T2} \
        nor     {track {T1 B1}} \
        x       {track C2 bar track} \
        sn      {track C1} \
        qi      {track C3} \
        q       {pin output}]
    return [dict create chains $chains rows {logic logic logic output} nets $nets]
}

# ----------------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------------

# q follows an input only once every other input has moved the same way
proc ::brenk::cells::celem_dpl::arcs {recipe} {
    set inputs [dict get $recipe inputs]
    set arcs {}
    foreach pin $inputs {
        foreach edge {rise fall} {
            set from [expr {$edge eq "rise" ? 0 : 1}]
            set start {}
            set side {}
            foreach input $inputs {
                dict set start $input $from
                if {$input ne $pin} {
                    dict set side $input [expr {1 - $from}]
                }
            }
            lappend arcs [dict create pin $pin edge $edge output q \
                              output_edge $edge start $start side $side]
        }
    }
    return $arcs
}
