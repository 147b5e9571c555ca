# ============================================================================
# helpers.tcl   Procedures shared by the test files
# ============================================================================

# Every line for which the pattern matches, replaced or dropped
proc with_line {text pattern {replacement ""}} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match $pattern $line]} {
            if {$replacement eq ""} continue
            set line $replacement
        }
        lappend lines $line
    }
    join $lines "\n"
}

# Whether the union of the rectangles covers the rectangle
proc covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    set edges [list $y1 $y2]
    foreach other $rects {
        lassign $other - oy1 - oy2
        foreach y [list $oy1 $oy2] {
            if {$y > $y1 && $y < $y2} {
                lappend edges $y
            }
        }
    }
    set edges [lsort -integer -unique $edges]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        set reach $x1
        foreach other [lsort -integer -index 0 $rects] {
            lassign $other ox1 oy1 ox2 oy2
            if {$oy1 < $middle && $oy2 > $middle && $ox1 <= $reach} {
                set reach [expr {max($reach, $ox2)}]
            }
        }
        if {$reach < $x2} {
            return 0
        }
    }
    return 1
}

# The max of the one sign-off row on a figure
proc spec_max {path figure} {
    set found {}
    set row {}
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    foreach line [concat $lines {{[[end]]}}] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line]} {
            if {[dict exists $row figure] && [dict get $row figure] eq $figure} {
                if {![dict exists $row max]} {
                    error "row $figure has no max"
                }
                lappend found [dict get $row max]
            }
            set row {}
        } elseif {[regexp {^\s*(figure|max)\s*=\s*"?([^"#\s]+)"?} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] rows on $figure"
    }
    return [lindex $found 0]
}
# Figures over their max, in the order of the limits. A missing, garbled or
# negative figure is an error, because the deck starts its results below
# zero and a negative value means that nothing was measured.
proc over_limits {figures limits} {
    set over {}
    dict for {name limit} $limits {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        set value [dict get $figures $name]
        if {![brenk::char::is_number $value]} {
            error "$name is not a number: $value"
        }
        if {$value < 0} {
            error "$name is negative: $value"
        }
        if {$value > $limit} {
            lappend over $name
        }
    }
    return $over
}
