# ============================================================================
# lef.tcl   LEF abstract from Magic, with site and track properties
# ============================================================================

namespace eval ::brenk::lef {
    variable pitch 0.48
}

# Metal2 tracks (x = k * pitch, inside the cell) that cross a pin's Metal1
# shape with room for a Via1 and that no Metal2 of the cell touches from
# the pin up to the top edge or down to the bottom edge.
proc ::brenk::lef::free_tracks {pin width m2} {
    variable pitch
    lassign $pin x1 y1 x2 y2
    set tracks {}
    set count [expr {int(round($width / $pitch))}]
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        if {$x - 0.105 < $x1 - 1e-6 || $x + 0.105 > $x2 + 1e-6} {
            continue
        }
        set up 1
        set down 1
        foreach shape $m2 {
            lassign $shape sx1 sy1 sx2 sy2
            if {$sx2 <= $x - 0.31 || $sx1 >= $x + 0.31} {
                continue
            }
            if {$sy2 > $y1} {set up [expr {$up && $sy1 >= $y2}]}
            if {$sy1 < $y2} {set down [expr {$down && $sy2 <= $y1}]}
            if {$sy1 < $y2 && $sy2 > $y1} {
                set up 0
                set down 0
            }
        }
        if {$up || $down} {
            lappend tracks [format %.2f $x]
        }
    }
    return $tracks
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

# Insert site count and pin tracks as macro properties
proc ::brenk::lef::annotate {text cell sites tracks} {
    set text [routing_only $text]
    set definitions [join {
        "PROPERTYDEFINITIONS"
        "  MACRO brenkSites INTEGER ;"
        "  MACRO brenkPinTracks STRING ;"
        "END PROPERTYDEFINITIONS"
        ""
    } \n]
    set pairs {}
    foreach {pin list} $tracks {
        lappend pairs "$pin:[join $list ,]"
    }
    set properties [format "  PROPERTY brenkSites %d ;\n  PROPERTY brenkPinTracks \"%s\" ;\n" \
        $sites [join $pairs " "]]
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

proc ::brenk::lef::write {cell sites tracks path} {
    lef write $path.magic
    set handle [open $path.magic]
    set text [read $handle]
    close $handle
    file delete $path.magic
    set handle [open $path.tmp w]
    puts -nonewline $handle [annotate $text $cell $sites $tracks]
    close $handle
    file rename -force $path.tmp $path
}
