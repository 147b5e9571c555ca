# ============================================================================
# lef.tcl   LEF abstract from Magic, with site and track properties
# ============================================================================

if {[info commands ::brenk::files::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] files.tcl]
}

# Lengths in nm, so that pad edges compare exactly
namespace eval ::brenk::lef {
    # Metal2 track grid of the kit's technology LEF
    variable pitch     480

    # Via1 of the kit's technology LEF (Via1_XX, Via1_YX, Via1_XY)
    variable m1_pads   {{290 210} {210 290}}
    variable m2_pads   {{200 290} {290 200}}
    variable m2_width  200
    variable m2_space  210
    variable step      5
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
    variable pitch
    variable step
    variable m1_pads
    set shapes [shapes $text]
    lassign [dict get $shapes size] width height
    set m2 [dict get $shapes m2]
    set result [dict create]
    dict for {pin rects} [dict get $shapes pins] {
        set points {}
        for {set x $pitch} {$x < $width} {incr x $pitch} {
            set heights {}
            set limits {}
            foreach pad $m1_pads {
                foreach range [pad_ranges $x {*}$pad $rects] {
                    if {![llength $limits]} {
                        set limits [m2_limits $x $m2 $height]
                    }
                    lassign $range low high
                    for {set y $low} {$y <= $high} {incr y $step} {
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
                } elseif {$y != $last + $step} {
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

# Insert site count and pin access points as macro properties
proc ::brenk::lef::annotate {text cell sites} {
    set text [routing_only $text]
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
    lef write $path.magic
    set handle [open $path.magic]
    set text [read $handle]
    close $handle
    file delete $path.magic
    ::brenk::files::write $path [annotate $text $cell $sites]
}
