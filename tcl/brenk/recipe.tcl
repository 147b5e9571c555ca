# ============================================================================
# recipe.tcl   Transistor recipes for Brenk cells
# ============================================================================

namespace eval ::brenk::recipe {
    namespace export device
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

    set family [family $key]
    set devices [::brenk::cells::${family}::recipe $option]

    set function [dict create kind celem inputs $inputs \
                      plus [dict get $option plus] \
                      reset [dict get $option reset] \
                      set [dict get $option set] output q]
    set ports [concat $inputs [dict get $option reset] [dict get $option set] \
                   q VDD VSS]
    set recipe [dict create name $name function $function ports $ports \
                    devices $devices family $family key $key inputs $inputs \
                    drive [dict get $option drive]]
    dict set recipe arcs [::brenk::cells::${family}::arcs $recipe]
    return $recipe
}

# The family file under cells/ that builds this variant
proc ::brenk::recipe::family {key} {
    set built {}
    foreach family [lsort [namespace children ::brenk::cells]] {
        set variants [${family}::variants]
        if {$key in $variants} {
            return [namespace tail $family]
        }
        lappend built {*}$variants
    }
    ::brenk::fail "brenk::celem: no recipe yet for $key\
        (built: [join [lsort $built] {, }])"
}
