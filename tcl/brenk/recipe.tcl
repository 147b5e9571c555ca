# ============================================================================
# recipe.tcl   Transistor recipes for Brenk cells
# ============================================================================

namespace eval ::brenk::recipe {
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos
    variable length 0.13
}

# A device is {name model drain gate source bulk width length}.
proc ::brenk::recipe::device {name type drain gate source width} {
    variable nmos
    variable pmos
    variable length
    if {$type eq "n"} {
        return [list $name $nmos $drain $gate $source VSS $width $length]
    }
    return [list $name $pmos $drain $gate $source VDD $width $length]
}

# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

# Drive 1 is the output inverter of the kit's sg13g2_inv_1, so that a cell
# of drive 1 compares with the kit's _1 cells. Returns the N and P widths.
proc ::brenk::recipe::output_stage {drive} {
    switch -- $drive {
        1 {return {0.74 1.12}}
    }
    ::brenk::fail "no output stage for drive $drive"
}

# ----------------------------------------------------------------------------
# DPL C-element, two inputs
# ----------------------------------------------------------------------------

# The carry multiplexer of the DPL adder with its carry input tied to its
# own state: x = qi ? nor(a, b) : nand(a, b), q = not x. The select pair
# (qi, sn) comes from its own inverters on x, never from the loaded pin q.
# Taking the select complement from x itself leaves x stuck near 0.6 V
# until qi flips, because the gate that passes the new level turns off as
# x moves.
proc ::brenk::recipe::dpl2 {inputs} {
    lassign $inputs a b
    set an ${a}_n
    set bn ${b}_n
    set wn  0.40
    set wp  0.36
    lassign [output_stage 1] won wop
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
        [device MPo p q x VDD $wop] \
        [device MNo n q x VSS $won] \
    ]
    return $devices
}

# ----------------------------------------------------------------------------
# Recipe from checked options
# ----------------------------------------------------------------------------

proc ::brenk::recipe::celem {option} {
    set inputs [dict get $option inputs]
    set style  [dict get $option style]
    set name   [dict get $option name]
    set key    "$style[llength $inputs]"
    foreach what {plus reset set} {
        if {[dict get $option $what] ne ""} {
            append key _$what
        }
    }
    if {[dict get $option out] ne "cmos"} {
        append key _[dict get $option out]
    }
    if {[dict get $option load] ne ""} {
        ::brenk::fail "brenk::celem: sizing by -load is not built yet"
    }
    append key _x[dict get $option drive]

    switch -- $key {
        dpl2_x1 {set devices [dpl2 $inputs]}
        default {
            ::brenk::fail "brenk::celem: no recipe yet for $key\
                (built: dpl2_x1)"
        }
    }

    set function [dict create kind celem inputs $inputs \
                      plus [dict get $option plus] \
                      reset [dict get $option reset] \
                      set [dict get $option set] output q]
    set ports [concat $inputs [dict get $option reset] [dict get $option set] \
                   q VDD VSS]
    return [dict create name $name function $function ports $ports \
                devices $devices stick $key inputs $inputs]
}
