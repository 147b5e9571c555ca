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
