# ============================================================================
# rules.tcl   Geometry rules of the Brenk row cells, in nm
# ============================================================================

namespace eval ::brenk::rules {
    # Drawing grid
    variable grid        5

    # Row template of the kit's core rows
    variable site        480
    variable height      3780
    variable rail        220

    # Ties under the rails, NWell and the pSD strip of the upper row
    variable tie         150
    variable tie_pitch   480
    variable nwell       {1750 4170}
    variable well_out    240
    variable psd         {1760 3600 70}

    # N and P device centres of each row style. A split output stage is two
    # fingers of half width, which leave the channel tracks clear. A raised
    # row holds 0.5 um P devices with the logic row's bottom edge, so that a
    # node between two of them meets the Metal1 area on its own. A wide row
    # takes P devices of up to 1.22 um, whose poly end and pSD then keep the
    # kit's spaces to the well tie.
    variable rows {
        logic   {n 925  p 2490}
        raised  {n 925  p 2560}
        output  {n 960  p 2635}
        split   {n 925  p 2590}
        wide    {n 960  p 2685}
    }

    # Gate matrix, as the kit's device generator draws it
    variable pitch       510
    variable gate        255
    variable gate_half   65
    variable node_half   130
    variable node_inset  70

    # A gate stub with no device in one row stops this short of that row
    variable poly_activ  70

    # Metal1, Metal2, Via1 and poly contacts (half sizes where named so)
    variable m1_width    160
    variable m1_space    180
    variable m1_area     92500
    variable m2_pitch    480
    variable m2_width    200
    variable m2_space    210
    variable cut_half    100
    variable pad_long    145
    variable pad_short   105
    variable poly_half   150
    variable contact     80
    variable pc_long     130

    # A via pad on an outer track keeps 0.195 um from the rail
    variable rail_track  300

    # A poly bar above the P row keeps this much from its diffusion
    variable bar_space   100

    # The outer diffusion nodes keep this much from the cell edge
    variable edge        300

    # A jumper's Via1 may stand this far beside the node it serves. Its pad,
    # widened over the node, then keeps 0.185 um from the next node, just
    # over the Metal1 space.
    variable reach       90

    # An output pin pad keeps this much from the output devices' diffusion
    variable pin_inset   110

    # LEF Metal1 obstruction stays as drawn within this of a signal pin or
    # a cell side. A Via1 pad centred on a pin edge stands 0.145 um out of
    # it, and the widest Metal1 space of the kit's table is 0.22 um.
    variable obs_halo    400
}

# Links the named rules into the calling namespace, so that its procedures
# read them with variable as their own
proc ::brenk::rules::use {names} {
    foreach name $names {
        if {![info exists ::brenk::rules::$name]} {
            error "no rule named $name"
        }
        uplevel 1 [list namespace upvar ::brenk::rules $name $name]
    }
}

proc ::brenk::rules::um {value} {
    return [expr {$value / 1000.0}]
}
