# ============================================================================
# draw.tcl   Magic drawing of a placed and wired row cell
# ============================================================================

namespace eval ::brenk::draw {
    ::brenk::rules::use {height rail contact tie tie_pitch nwell well_out psd}
}

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc ::brenk::draw::um {value} {
    return [format %.3f $value]
}

proc ::brenk::draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Netlists and GDS readers fold case, so Cell and cell count as one
proc ::brenk::draw::exists {name} {
    foreach cell [cellname list allcells] {
        if {[string equal -nocase $cell $name]} {
            return 1
        }
    }
    foreach folder [concat . [path search]] {
        foreach file [glob -nocomplain -directory $folder *.mag] {
            if {[string equal -nocase [file rootname [file tail $file]] $name]} {
                return 1
            }
        }
    }
    return 0
}

# The kit's device GDS is read with Magic's read-only flag, so that Magic
# writes its geometry back unchanged. The flag goes back to its old value on
# every path, since it would otherwise hold for every later GDS read.
proc ::brenk::draw::read_gds_readonly {path} {
    if {![file readable $path]} {
        ::brenk::fail "GDS file $path cannot be read"
    }
    set before [gds readonly]
    gds readonly true
    try {
        gds read $path
    } finally {
        gds readonly $before
    }
}

# ----------------------------------------------------------------------------
# Row template: rails, ties, NWell and outline
# ----------------------------------------------------------------------------

# Width in um; the rules are in nm
proc ::brenk::draw::template {width} {
    foreach name {height rail tie well_out tie_pitch} {
        set $name [::brenk::rules::um [set ::brenk::draw::$name]]
    }
    set nwell [lmap value $::brenk::draw::nwell {::brenk::rules::um $value}]
    set contact [::brenk::rules::um [expr {2 * $::brenk::draw::contact}]]

    rect nwell [expr {-$well_out}] [lindex $nwell 0] \
        [expr {$width + $well_out}] [lindex $nwell 1]

    rect m1 0 [expr {-$rail}] $width $rail
    rect m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]

    # substrate tie under VSS and well tie under VDD
    rect psd 0 [expr {-$tie}] $width $tie
    rect nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}]
    set half [expr {$contact / 2.0}]
    for {set x [expr {$tie_pitch / 2.0}]} {$x < $width} \
            {set x [expr {$x + $tie_pitch}]} {
        rect psc [expr {$x - $half}] [expr {-$half}] \
            [expr {$x + $half}] $half
        rect nsc [expr {$x - $half}] [expr {$height - $half}] \
            [expr {$x + $half}] [expr {$height + $half}]
    }

    # Magic reads this box in the current units, which are microns here
    property FIXED_BBOX [format "0 0 %s %s" [um $width] [um $height]]
}

# pSD across the whole upper row, as the kit's cells have it, so that the
# implant of an abutting kit cell meets an edge and leaves no notch. Magic
# derives pSD from diffusion only, so the strip is a PSD mask hint of the
# cell. The values go in as four words: Magic 8.3.629 saves a hint given as
# one string with no values. On loading the cell it warns that the count is
# not divisible by four, but reads the rectangle whole.
proc ::brenk::draw::psd_hint {width} {
    variable psd
    lassign [lmap value $psd {::brenk::rules::um $value}] y1 y2 overhang
    property MASKHINTS_PSD [um [expr {-$overhang}]] [um $y1] \
        [um [expr {$width + $overhang}]] [um $y2]
}

# ----------------------------------------------------------------------------
# Devices and paint
# ----------------------------------------------------------------------------

proc ::brenk::draw::device {name model width length x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $width l $length nf 1 m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        full_metal 1 doports 0
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move to [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]]
    select clear
}

# Shapes of a plan, in nm. Cuts go last, so that later paint never clips
# a cut.
proc ::brenk::draw::paint_plan {plan devices} {
    set table [dict create]
    foreach device $devices {
        dict set table [lindex $device 0] $device
    }
    foreach placed [dict get $plan devices] {
        lassign $placed name x y
        lassign [dict get $table $name] - model - - - - width length
        device $name $model $width $length [expr {$x / 1000.0}] [expr {$y / 1000.0}]
    }
    foreach layer {poly m1 m2 pc via1} {
        foreach shape [dict get $plan $layer] {
            lassign [lindex $shape 1] x1 y1 x2 y2
            rect $layer [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] \
                [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]
        }
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc ::brenk::draw::pin {name x1 y1 x2 y2 class use index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m1
    port make $index
    port class $class
    port use $use
}

proc ::brenk::draw::pins {pins ports outputs width} {
    set height [::brenk::rules::um $::brenk::draw::height]
    set rail [::brenk::rules::um $::brenk::draw::rail]
    set index 1
    set placed [dict create]
    foreach row $pins {
        dict set placed [lindex $row 0] [lrange $row 1 end]
    }
    foreach port $ports {
        switch -- $port {
            VDD {
                pin VDD 0 [expr {$height - $rail}] $width \
                    [expr {$height + $rail}] bidirectional power $index
                port shape abutment
            }
            VSS {
                pin VSS 0 [expr {-$rail}] $width $rail \
                    bidirectional ground $index
                port shape abutment
            }
            default {
                if {![dict exists $placed $port]} {
                    ::brenk::fail "stick has no pin for port $port"
                }
                set class [expr {$port in $outputs ? "output" : "input"}]
                pin $port {*}[dict get $placed $port] $class signal $index
            }
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

proc ::brenk::draw::cell {recipe cellname} {
    set family [dict get $recipe family]
    set plan [::brenk::place::plan $recipe [::brenk::cells::${family}::stick $recipe]]
    set width [expr {[dict get $plan width] / 1000.0}]

    load $cellname -silent
    box values 0 0 0 0
    template $width
    psd_hint $width
    paint_plan $plan [dict get $recipe devices]
    set pins [lmap pin [dict get $plan pins] {
        lassign $pin net x1 y1 x2 y2
        list $net [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] \
            [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]
    }]
    pins $pins [dict get $recipe ports] \
        [::brenk::liberty::output_pins [dict get $recipe function]] $width

    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select clear
    set area [expr {$width * [::brenk::rules::um $::brenk::draw::height]}]
    return [dict create width $width sites [dict get $plan sites] area $area]
}
