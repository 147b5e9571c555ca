# ============================================================================
# lef.tcl   LEF abstract from Magic, with site and track properties
# ============================================================================

foreach {command part} {::brenk::files::write files ::brenk::rules::use rules} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $part.tcl]
    }
}

# Lengths in nm, so that pad edges compare exactly. Via1 pads are those of
# the kit's Via1_XX and Via1_YX, flat and upright.
namespace eval ::brenk::lef {
    ::brenk::rules::use {grid m2_pitch m2_width m2_space pad_long pad_short obs_halo}

    # Statements that OpenROAD's LEF reader reports as obsolete
    variable obsolete {NOWIREEXTENSIONATPIN}
    variable m1_pads [list [list [expr {2 * $pad_long}] [expr {2 * $pad_short}]] \
                          [list [expr {2 * $pad_short}] [expr {2 * $pad_long}]]]
    variable m2_pads [list [list $m2_width [expr {2 * $pad_long}]] \
                          [list [expr {2 * $pad_long}] $m2_width]]
}

proc ::brenk::lef::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

# ----------------------------------------------------------------------------
# Reading Magic's LEF
# ----------------------------------------------------------------------------

# Size, signal pins with their Metal1 rectangles, and every Metal2
# rectangle of the macro, in nm
proc ::brenk::lef::shapes {text} {
    set size {}
    set pins [dict create]
    set m2 {}
    set pin ""
    set layer ""
    set use ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "LEF line $lineNumber has no size: [string trim $line]"
            }
            set size [list [nm $width] [nm $height]]
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            set layer ""
            set use ""
        } elseif {[regexp {^\s*USE\s+(\S+)\s*;} $line -> use]} {
            if {$pin ne "" && $use eq "SIGNAL"} {
                dict set pins $pin {}
            }
        } elseif {[regexp {^\s*OBS\M} $line]} {
            set pin ""
            set use ""
            set layer ""
        } elseif {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> name]} {
            set layer $name
        } elseif {[regexp {^\s*RECT\s} $line]} {
            if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line \
                      -> x1 y1 x2 y2]
                || ![string is double -strict $x1] || ![string is double -strict $y1]
                || ![string is double -strict $x2] || ![string is double -strict $y2]} {
                error "LEF line $lineNumber is no rectangle: [string trim $line]"
            }
            set rect [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
            if {$layer eq "Metal2"} {
                lappend m2 $rect
            } elseif {$layer eq "Metal1" && $pin ne "" && $use eq "SIGNAL"} {
                dict lappend pins $pin $rect
            }
        } elseif {$pin ne "" && [regexp "^\\s*END\\s+$pin\\s*$" $line]} {
            set pin ""
        }
    }
    if {![llength $size]} {
        error "LEF has no SIZE line"
    }
    return [dict create size $size pins $pins m2 $m2]
}

# ----------------------------------------------------------------------------
# Access points
# ----------------------------------------------------------------------------

# Via centres at which a w by h pad at x lies inside the union of the
# rectangles, as {low high} ranges. The column is cut into slabs at every
# rectangle edge, and a slab counts when its rectangles cover the pad's width.
proc ::brenk::lef::pad_ranges {x w h rects} {
    set left [expr {$x - $w / 2}]
    set right [expr {$x + $w / 2}]
    set near {}
    set edges {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $left || $x1 >= $right} continue
        lappend near $rect
        lappend edges $y1 $y2
    }
    set edges [lsort -integer -unique $edges]

    set spans {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        set reach $left
        foreach rect [lsort -integer -index 0 $near] {
            lassign $rect x1 y1 x2 y2
            if {$y1 < $middle && $y2 > $middle && $x1 <= $reach} {
                set reach [expr {max($reach, $x2)}]
            }
        }
        if {$reach < $right} continue
        if {[llength $spans] && [lindex $spans end 1] == $low} {
            lset spans end 1 $high
        } else {
            lappend spans [list $low $high]
        }
    }

    set ranges {}
    foreach span $spans {
        lassign $span low high
        set low [expr {$low + $h / 2}]
        set high [expr {$high - $h / 2}]
        if {$low <= $high} {
            lappend ranges [list $low $high]
        }
    }
    return $ranges
}

# Least centre-to-rectangle distance in y that keeps a box of half width
# half at x the Metal2 spacing from the rectangle, or "" when the two are
# far enough apart in x. Corners count by their true distance.
proc ::brenk::lef::keep_off {x half rect} {
    variable m2_space
    lassign $rect x1 - x2
    set dx [expr {max($x1 - ($x + $half), ($x - $half) - $x2, 0)}]
    if {$dx >= $m2_space} {
        return ""
    }
    return [expr {sqrt($m2_space * $m2_space - $dx * $dx)}]
}

# Metal2 limits of a Via1 on the track at x: the lowest centre from which a
# wire can run up to the top edge, the highest from which one can run down
# to the bottom edge, and per Metal2 pad the open ranges it must keep out of
proc ::brenk::lef::m2_limits {x m2 height} {
    variable m2_pads
    variable m2_width
    set half [expr {$m2_width / 2}]
    set up 0
    set down $height
    foreach rect $m2 {
        lassign $rect - y1 - y2
        set reach [keep_off $x $half $rect]
        if {$reach eq ""} continue
        set up [expr {max($up, $y2 + $reach)}]
        set down [expr {min($down, $y1 - $reach)}]
    }
    set pads {}
    foreach pad $m2_pads {
        lassign $pad w h
        set forbidden {}
        foreach rect $m2 {
            lassign $rect - y1 - y2
            set reach [keep_off $x [expr {$w / 2}] $rect]
            if {$reach eq ""} continue
            lappend forbidden [list [expr {$y1 - $h / 2 - $reach}] [expr {$y2 + $h / 2 + $reach}]]
        }
        lappend pads $forbidden
    }
    return [list $up $down $pads]
}

proc ::brenk::lef::m2_free {y limits} {
    lassign $limits up down pads
    if {$y < $up && $y > $down} {
        return 0
    }
    foreach forbidden $pads {
        set free 1
        foreach range $forbidden {
            lassign $range low high
            if {$y > $low && $y < $high} {
                set free 0
                break
            }
        }
        if {$free} {
            return 1
        }
    }
    return 0
}

# Per signal pin, the Metal2 tracks (x = k * pitch) that hold a Via1, each
# with the lowest and highest via centre: {pin {{x low high} ...} ...}. A
# Via1 counts when one of its Metal1 pads lies inside the pin's metal and
# its Metal2 side is free.
proc ::brenk::lef::access {text} {
    variable m2_pitch
    variable grid
    variable m1_pads
    set shapes [shapes $text]
    lassign [dict get $shapes size] width height
    set m2 [dict get $shapes m2]
    set result [dict create]
    dict for {pin rects} [dict get $shapes pins] {
        set points {}
        for {set x $m2_pitch} {$x < $width} {incr x $m2_pitch} {
            set heights {}
            set limits {}
            foreach pad $m1_pads {
                foreach range [pad_ranges $x {*}$pad $rects] {
                    if {![llength $limits]} {
                        set limits [m2_limits $x $m2 $height]
                    }
                    lassign $range low high
                    for {set y $low} {$y <= $high} {incr y $grid} {
                        if {[m2_free $y $limits]} {
                            lappend heights $y
                        }
                    }
                }
            }
            set first ""
            foreach y [lsort -integer -unique $heights] {
                if {$first eq ""} {
                    set first $y
                } elseif {$y != $last + $grid} {
                    lappend points [list $x $first $last]
                    set first $y
                }
                set last $y
            }
            if {$first ne ""} {
                lappend points [list $x $first $last]
            }
        }
        dict set result $pin $points
    }
    return $result
}

# "a:1.44@2.945-3.275 b:0.96@1.720-2.085,1.92@2.085", in um
proc ::brenk::lef::access_text {access} {
    set pairs {}
    dict for {pin points} $access {
        set items {}
        foreach point $points {
            lassign $point x low high
            set item [format %.2f@%.3f [expr {$x / 1000.0}] [expr {$low / 1000.0}]]
            if {$high != $low} {
                append item [format -%.3f [expr {$high / 1000.0}]]
            }
            lappend items $item
        }
        lappend pairs "$pin:[join $items ,]"
    }
    return [join $pairs " "]
}

# Keep only the routing layers: Magic also lists poly that is joined to a
# pin or lies under an obstruction, which routers do not need.
proc ::brenk::lef::routing_only {text} {
    set out {}
    set keep 1
    foreach line [split $text \n] {
        if {[regexp {^\s+LAYER (\S+)} $line -> layer]} {
            set keep [expr {$layer in {Metal1 Via1 Metal2}}]
        } elseif {[regexp {^\s+(END|OBS|PORT)\M} $line]} {
            set keep 1
        }
        if {$keep} {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc ::brenk::lef::current {text} {
    variable obsolete
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)} $line -> word] && $word in $obsolete} continue
        lappend out $line
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------------
# Metal1 obstruction
# ----------------------------------------------------------------------------

# Metal1 obstruction within the halo of a signal pin or of a cell side is
# kept as drawn. The rest is written as one rectangle per free stretch of
# each slab between halo edges, the bounding box of the shapes there.
# OpenROAD's pin access checks every candidate via against every
# obstruction rectangle of the instance, so their count sets its time.
proc ::brenk::lef::coarse {rects pins width} {
    variable obs_halo
    set halos [lmap pin $pins {
        lassign $pin x1 y1 x2 y2
        list [expr {$x1 - $obs_halo}] [expr {$y1 - $obs_halo}] \
             [expr {$x2 + $obs_halo}] [expr {$y2 + $obs_halo}]
    }]
    set left $obs_halo
    set right [expr {$width - $obs_halo}]
    set kept {}
    set far {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set near [expr {$x1 < $left || $x2 > $right}]
        foreach halo $halos {
            lassign $halo hx1 hy1 hx2 hy2
            if {$x1 < $hx2 && $hx1 < $x2 && $y1 < $hy2 && $hy1 < $y2} {
                set near 1
                break
            }
        }
        lappend [expr {$near ? "kept" : "far"}] $rect
    }

    # Slabs in x at every halo edge; in a slab a halo spans the full width
    set edges [list $left $right]
    foreach halo $halos {
        foreach x [list [lindex $halo 0] [lindex $halo 2]] {
            if {$x > $left && $x < $right} {
                lappend edges $x
            }
        }
    }
    set edges [lsort -integer -unique $edges]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set bands [lmap halo $halos {
            lassign $halo hx1 hy1 hx2 hy2
            if {$hx1 >= $b || $hx2 <= $a} continue
            list $hy1 $hy2
        }]
        set stretches [dict create]
        foreach rect $far {
            lassign $rect x1 y1 x2 y2
            if {$x1 >= $b || $x2 <= $a} continue
            set key [llength [lmap band $bands {
                if {[lindex $band 1] > $y1} continue
                set band
            }]]
            set box [list [expr {max($a, $x1)}] $y1 [expr {min($b, $x2)}] $y2]
            if {[dict exists $stretches $key]} {
                lassign [dict get $stretches $key] bx1 by1 bx2 by2
                set box [list [expr {min($bx1, [lindex $box 0])}] [expr {min($by1, $y1)}] \
                             [expr {max($bx2, [lindex $box 2])}] [expr {max($by2, $y2)}]]
            }
            dict set stretches $key $box
        }
        lappend kept {*}[dict values $stretches]
    }
    return $kept
}

# The OBS group with its Metal1 rectangles abstracted. Every rectangle has
# been read as numbers by shapes before.
proc ::brenk::lef::abstract {text} {
    set shapes [shapes $text]
    set width [lindex [dict get $shapes size] 0]
    set pins [concat {*}[dict values [dict get $shapes pins]]]
    set out {}
    set inside 0
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^  OBS\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s+LAYER\s+(\S+)\s*;} $line -> layer]} {
            # layer noted
        } elseif {$inside && $layer eq "Metal1"
                  && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
            if {[llength $rects] == 1} {
                lappend out @metal1@
            }
            continue
        } elseif {$inside && [regexp {^  END\s*$} $line]} {
            set inside 0
        }
        lappend out $line
    }
    set lines [lmap rect [coarse $rects $pins $width] {
        format "        RECT %.3f %.3f %.3f %.3f ;" {*}[lmap value $rect {expr {$value / 1000.0}}]
    }]
    set at [lsearch -exact $out @metal1@]
    if {$at >= 0} {
        set out [lreplace $out $at $at {*}$lines]
    }
    return [join $out \n]
}

# Insert site count and pin access points as macro properties
proc ::brenk::lef::annotate {text cell sites} {
    set macros [regexp -all -inline -line {^MACRO\s+(\S+)\s*$} $text]
    if {[llength $macros] != 2 || [lindex $macros 1] ne $cell} {
        ::brenk::fail "LEF written for $cell describes\
            [expr {[llength $macros] ? [join [dict values $macros] {, }] : {no macro}}]"
    }
    set text [abstract [current [routing_only $text]]]
    set access [access $text]
    dict for {pin points} $access {
        if {![llength $points]} {
            ::brenk::fail "$cell: pin $pin has no Metal2 track that holds a Via1"
        }
    }
    set definitions [join {
        "PROPERTYDEFINITIONS"
        "  MACRO brenkSites INTEGER ;"
        "  MACRO brenkPinTracks STRING ;"
        "END PROPERTYDEFINITIONS"
        ""
    } \n]
    set properties [format "  PROPERTY brenkSites %d ;\n  PROPERTY brenkPinTracks \"%s\" ;\n" \
        $sites [access_text $access]]
    set out {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^MACRO } $line] && !$done} {
            append out $definitions
        }
        append out $line \n
        if {[regexp {^\s+SITE } $line]} {
            append out $properties
            incr done
        }
    }
    if {$done != 1} {
        ::brenk::fail "LEF of $cell has no SITE line to hold its properties"
    }
    return [string trimright $out \n]\n
}

proc ::brenk::lef::write {cell sites path} {
    lef write $path.magic -pinonly
    set handle [open $path.magic]
    set text [read $handle]
    close $handle
    file delete $path.magic
    ::brenk::files::write $path [annotate $text $cell $sites]
}
