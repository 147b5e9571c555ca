# ============================================================================
# celem_static.tcl   Static C-element family: recipe, stick and arcs
# ============================================================================

namespace eval ::brenk::cells::celem_static {
    # Output stage by drive, in two fingers each. Drive 1 has the widths of
    # the kit's sg13g2_inv_1 in all.
    variable drives {
        1   {n 0.37  p 0.56}
    }

    # Logic devices. These widths keep the channel contacts 70 nm from the
    # diffusion of the logic rows. The resettable cell's P devices fill a
    # raised row, where a node between two of them meets the Metal1 area.
    variable wn     0.40
    variable wp     0.36
    variable raised 0.50
}

proc ::brenk::cells::celem_static::variants {} {
    return {static2_plus_x1 static2_reset_x1}
}

proc ::brenk::cells::celem_static::ports {option} {
    ::brenk::recipe::celem_ports $option
}

proc ::brenk::cells::celem_static::function {option} {
    ::brenk::recipe::celem_function $option
}

# ----------------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------------

# Asymmetric: x = not (a (b + q)), so q rises on a and b and falls on a
# alone. The plus input and the feedback stand in parallel over the main
# input's device in the pull-down and in series in the pull-up, and the
# plus input's column has no VDD node, so that it takes a tall pin above
# the P row.
proc ::brenk::cells::celem_static::plus {option} {
    variable wn
    variable wp
    namespace import -force ::brenk::recipe::device
    set plus [dict get $option plus]
    set main [lsearch -inline -exact -not [dict get $option inputs] $plus]
    return [list \
        [device MNa n pd $main VSS $wn] \
        [device MNq n x q pd $wn] \
        [device MNb n pd $plus x $wn] \
        [device MPa p x $main VDD $wp] \
        [device MPq p pu q VDD $wp] \
        [device MPb p x $plus pu $wp]]
}

# Resettable: x = not (rn (a b + q a + q b)), each product in its own
# series pair so that every inner node is a single diffusion. rn is in
# series with the whole pull-down and in parallel with the pull-up, so a
# low rn leaves x one driver whatever a and b are. The pairs alternate
# between x and the reset foot r, and a and b each have an x-side device
# with no VDD node beside it, which leaves room for a tall pin above the P
# row.
proc ::brenk::cells::celem_static::reset {option} {
    variable wn
    variable raised
    namespace import -force ::brenk::recipe::device
    lassign [dict get $option inputs] a b
    set rn [dict get $option reset]
    return [list \
        [device MNbq n nbq $b x $wn] \
        [device MNqb n r q nbq $wn] \
        [device MNqa n naq q r $wn] \
        [device MNaq n x $a naq $wn] \
        [device MNab n nab $a x $wn] \
        [device MNba n r $b nab $wn] \
        [device MNr n VSS $rn r $wn] \
        [device MPbq p pbq $b x $raised] \
        [device MPqb p VDD q pbq $raised] \
        [device MPqa p paq q VDD $raised] \
        [device MPaq p x $a paq $raised] \
        [device MPab p pab $a x $raised] \
        [device MPba p VDD $b pab $raised] \
        [device MPr p x $rn VDD $raised]]
}

# The output inverter is two fingers either side of the output node
proc ::brenk::cells::celem_static::recipe {option} {
    variable drives
    namespace import -force ::brenk::recipe::device
    set stage [dict get $drives [dict get $option drive]]
    set logic [expr {[dict get $option reset] ne "" ? [reset $option] : [plus $option]}]
    return [list {*}$logic \
        [device MPo p q x VDD [dict get $stage p]] \
        [device MNo n q x VSS [dict get $stage n]] \
        [device MPo2 p q x VDD [dict get $stage p]] \
        [device MNo2 n q x VSS [dict get $stage n]]]
}

# ----------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------

# Every input pin holds a Via1 at two heights at least: a pad above the P
# row, or a track pad grown over the next track. The output stage sits at
# one end, its gates joined by a bar whose contact stands over the source
# on the logic side.
proc ::brenk::cells::celem_static::stick {recipe} {
    set option [dict get $recipe function]
    set output {{MPo MNo} {MPo2 MNo2}}
    if {[dict get $option reset] ne ""} {
        lassign [dict get $recipe inputs] a b
        set rn [dict get $option reset]
        set chains [list $output \
            {{MPbq MNbq} {MPqb MNqb} {MPqa MNqa} {MPaq MNaq} {MPab MNab} {MPba MNba} {MPr MNr}}]
        set nets [dict create \
            $a  {track C1 bar track pin above} \
            $b  {track C2 pin above} \
            $rn {track C2 pin track} \
            q   {track C1 bar track pin output} \
            x   {track C3 bar track contact right} \
            r   {track B1}]
        return [dict create chains $chains rows {split raised} nets $nets]
    }
    set plus [dict get $option plus]
    set main [lsearch -inline -exact -not [dict get $recipe inputs] $plus]
    set chains [list {{MPa MNa} {MPq MNq} {MPb MNb}} $output]
    set nets [dict create \
        $main {track C2 pin track} \
        $plus {bar above pin pad} \
        q     {track C1 pin output} \
        x     {track C3 bar track contact left} \
        pd    {track B1}]
    return [dict create chains $chains rows {logic split} nets $nets]
}

# ----------------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------------

# q rises from each input once the others are high, and falls from each
# main input once the other main inputs are low. A plus input may stand at
# either level while q falls, so each such arc comes at both. Every arc
# starts from inputs that set q (all low, or all high), and the side inputs
# then move to their levels before the edge. A reset moves q with every
# input high.
proc ::brenk::cells::celem_static::arcs {recipe} {
    set function [dict get $recipe function]
    set inputs [dict get $function inputs]
    set plus [dict get $function plus]
    set reset [dict get $function reset]
    set idle [expr {$reset eq "" ? {} : [list $reset 1]}]
    set arcs {}

    foreach pin $inputs {
        set start $idle
        set side $idle
        foreach input $inputs {
            dict set start $input 0
            if {$input ne $pin} {
                dict set side $input 1
            }
        }
        lappend arcs [dict create pin $pin edge rise output q output_edge rise \
                          start $start side $side]
    }

    set main [lmap input $inputs {
        if {$input in $plus} continue
        set input
    }]
    set levels [expr {[llength $plus] ? {0 1} : {0}}]
    foreach pin $main {
        foreach level $levels {
            set start $idle
            set side $idle
            foreach input $inputs {
                dict set start $input 1
                if {$input in $plus} {
                    dict set side $input $level
                } elseif {$input ne $pin} {
                    dict set side $input 0
                }
            }
            lappend arcs [dict create pin $pin edge fall output q output_edge fall \
                              start $start side $side]
        }
    }

    if {$reset ne ""} {
        set side {}
        foreach input $inputs {
            dict set side $input 1
        }
        foreach edge {fall rise} from {1 0} {
            lappend arcs [dict create pin $reset edge $edge output q \
                              output_edge $edge start [dict merge $side [list $reset $from]] \
                              side $side]
        }

        # A release of the reset with every input high sets q, unless an
        # input falls first: recovery and removal against each input
        foreach input $inputs {
            foreach constraint {recovery removal} {
                lappend arcs [dict create constraint $constraint pin $reset edge rise \
                                  related $input related_edge fall output q output_edge rise \
                                  start [dict merge $side [list $reset 0]]]
            }
        }
    }
    return $arcs
}
