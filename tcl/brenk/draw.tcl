# ============================================================================
# draw.tcl   Magic drawing of row cells from a stick diagram
# ============================================================================

namespace eval ::brenk::draw {
    # row template, um
    variable site       0.48
    variable height     3.78
    variable rail       0.22
    variable tie        0.15
    variable nwell      {1.75 4.17}
    variable well_out   0.24
    variable contact    0.16
    variable tie_pitch  0.48
    variable psd        {1.76 3.60 0.07}

    # wiring, um
    variable m1_width   0.16
    variable m2_width   0.20
    variable via        0.19
    variable poly_pad   0.30
    variable gate_half  0.065
    variable m1_area    0.0925

}

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc ::brenk::draw::um {value} {
    return [format %.3f $value]
}

# Outward to the 5 nm grid
proc ::brenk::draw::snap {value direction} {
    if {$direction eq "floor"} {
        return [expr {floor($value / 0.005 + 1e-6) * 0.005}]
    }
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

proc ::brenk::draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ::brenk::draw::level {levels value} {
    if {[dict exists $levels $value]} {
        return [dict get $levels $value]
    }
    if {![string is double -strict $value]} {
        ::brenk::fail "stick level \"$value\" is not defined"
    }
    return $value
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

# ----------------------------------------------------------------------------
# Row template: rails, ties, NWell and outline
# ----------------------------------------------------------------------------

proc ::brenk::draw::template {width} {
    variable height
    variable rail
    variable tie
    variable nwell
    variable well_out
    variable contact
    variable tie_pitch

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
    lassign $psd y1 y2 overhang
    property MASKHINTS_PSD [um [expr {-$overhang}]] [um $y1] \
        [um [expr {$width + $overhang}]] [um $y2]
}

# ----------------------------------------------------------------------------
# Devices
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

# Devices of every chain, and the channel poly that joins a column's gates
proc ::brenk::draw::chains {chains devices} {
    variable gate_half
    set table [dict create]
    foreach device $devices {
        dict set table [lindex $device 0] $device
    }
    foreach chain $chains {
        set x [dict get $chain x]
        lassign [dict get $chain n] nwidth ny
        lassign [dict get $chain p] pwidth py
        foreach column [dict get $chain columns] {
            set gate [expr {$x + 0.255}]
            foreach name $column centre [list $py $ny] {
                if {![dict exists $table $name]} {
                    ::brenk::fail "stick names device $name, which the\
                        recipe lacks"
                }
                lassign [dict get $table $name] - model - - - - width length
                device $name $model $width $length $gate $centre
                dict unset table $name
            }
            set top [expr {$ny + $nwidth / 2.0}]
            set bottom [expr {$py - $pwidth / 2.0}]
            rect poly [expr {$gate - $gate_half}] $top \
                [expr {$gate + $gate_half}] $bottom
            set x [expr {$x + 0.51}]
        }
    }
    if {[dict size $table]} {
        ::brenk::fail "recipe devices [dict keys $table] have no place in\
            the stick"
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc ::brenk::draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        ::brenk::fail "wire from $x1,$y1 to $x2,$y2 is not straight"
    }
}

# Via1 on a track gets its Metal1 end caps along the track. On a diffusion
# node it stands on the node's pad, widened to hold it.
proc ::brenk::draw::via {x y node grow} {
    variable via
    variable m2_width
    variable m1_area
    set half [expr {$via / 2.0}]
    set long [expr {$half + 0.05}]
    set short [expr {$half + 0.01}]
    if {$node eq ""} {
        rect m1 [expr {$x - $long}] [expr {$y - $short}] \
            [expr {$x + $long}] [expr {$y + $short}]
    } else {
        set x1 [expr {min($x - $short, $node - 0.13)}]
        set x2 [expr {max($x + $short, $node + 0.13)}]
        set y1 [expr {$y - $long}]
        set y2 [expr {$y + $long}]
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        # A pad that only carries a via is too small for Metal1's area rule
        switch -- $grow {
            up    {set y2 [expr {$y1 + max($height, $m1_area / $width)}]}
            down  {set y1 [expr {$y2 - max($height, $m1_area / $width)}]}
            left  {set x1 [expr {$x2 - max($width, $m1_area / $height)}]}
            right {set x2 [expr {$x1 + max($width, $m1_area / $height)}]}
            "" {}
            default {::brenk::fail "via pad cannot grow \"$grow\""}
        }
        rect m1 [snap $x1 floor] [snap $y1 floor] [snap $x2 ceil] [snap $y2 ceil]
    }
    rect m2 [expr {$x - $m2_width / 2.0}] [expr {$y - $long}] \
        [expr {$x + $m2_width / 2.0}] [expr {$y + $long}]
    # Magic cuts Via1 inside a 5 nm border of the via1 area
    set area [expr {$half + 0.005}]
    rect via1 [expr {$x - $area}] [expr {$y - $area}] \
        [expr {$x + $area}] [expr {$y + $area}]
}

proc ::brenk::draw::poly_contact {x y} {
    variable poly_pad
    variable contact
    set pad [expr {$poly_pad / 2.0}]
    set half [expr {$contact / 2.0}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]
    rect m1 [expr {$x - $half - 0.05}] [expr {$y - $half}] \
        [expr {$x + $half + 0.05}] [expr {$y + $half}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc ::brenk::draw::routes {levels routes} {
    variable m1_width
    variable m2_width
    variable via
    set pins {}
    set contacts {}
    foreach route $routes {
        set kind [lindex $route 0]
        set values [lrange $route 2 end]
        switch -- $kind {
            m1 {
                lassign $values x1 y1 x2 y2 width
                if {$width eq ""} {set width $m1_width}
                wire m1 $width $x1 [level $levels $y1] $x2 [level $levels $y2]
            }
            m1r {
                lassign $values x1 y1 x2 y2
                rect m1 $x1 [level $levels $y1] $x2 [level $levels $y2]
            }
            m2 {
                lassign $values x y1 y2
                set low [expr {min([level $levels $y1], [level $levels $y2])}]
                set high [expr {max([level $levels $y1], [level $levels $y2])}]
                set cap [expr {$via / 2.0 + 0.05}]
                rect m2 [expr {$x - $m2_width / 2.0}] [expr {$low - $cap}] \
                    [expr {$x + $m2_width / 2.0}] [expr {$high + $cap}]
            }
            via {
                lassign $values x y node grow
                lappend contacts [list via $x [level $levels $y] $node $grow]
            }
            pc {
                lassign $values x y
                lappend contacts [list pc $x [level $levels $y]]
            }
            poly {
                lassign $values x1 y1 x2 y2
                rect poly $x1 [level $levels $y1] $x2 [level $levels $y2]
            }
            pin {
                lassign $values x1 y1 x2 y2
                rect m1 $x1 [level $levels $y1] $x2 [level $levels $y2]
                lappend pins [list [lindex $route 1] $x1 \
                    [level $levels $y1] $x2 [level $levels $y2]]
            }
            default {
                ::brenk::fail "unknown stick route kind \"$kind\""
            }
        }
    }

    # Contacts go last, so that later paint never clips a cut
    foreach contact $contacts {
        switch -- [lindex $contact 0] {
            via {via {*}[lrange $contact 1 end]}
            pc  {poly_contact {*}[lrange $contact 1 end]}
        }
    }
    return $pins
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

proc ::brenk::draw::pins {pins ports output width} {
    variable height
    variable rail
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
                set class [expr {$port eq $output ? "output" : "input"}]
                pin $port {*}[dict get $placed $port] $class signal $index
            }
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

# Net names in a stick follow the canonical inputs a and b
proc ::brenk::draw::rename_nets {stick inputs} {
    set map {}
    foreach canonical {a b c d} input $inputs {
        if {$input eq ""} break
        lappend map $canonical $input ${canonical}_n ${input}_n
    }
    set routes {}
    foreach route [dict get $stick routes] {
        set net [lindex $route 1]
        if {[dict exists $map $net]} {
            set route [lreplace $route 1 1 [dict get $map $net]]
        }
        lappend routes $route
    }
    dict set stick routes $routes
    return $stick
}

proc ::brenk::draw::cell {recipe cellname} {
    variable site
    set stick [rename_nets [::brenk::sticks::get [dict get $recipe stick]] \
                   [dict get $recipe inputs]]
    set width [expr {[dict get $stick sites] * $site}]

    load $cellname -silent
    box values 0 0 0 0
    template $width
    psd_hint $width
    chains [dict get $stick chains] [dict get $recipe devices]
    set pins [routes [dict get $stick levels] [dict get $stick routes]]
    pins $pins [dict get $recipe ports] \
        [dict get $recipe function output] $width

    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select clear
    return [dict create width $width sites [dict get $stick sites]]
}
