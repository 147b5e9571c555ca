# ============================================================================
# gdsii.tcl   Minimal GDSII writer for marker rectangles
# ============================================================================

namespace eval ::brenk::gdsii {}

# GDSII 8-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
proc ::brenk::gdsii::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 1
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    set high [expr {($sign << 7) | $exponent}]
    return [binary format cc3I [expr {$high > 127 ? $high - 256 : $high}] \
        [list [expr {($mantissa >> 48) & 0xff}] [expr {($mantissa >> 40) & 0xff}] \
             [expr {($mantissa >> 32) & 0xff}]] [expr {$mantissa & 0xffffffff}]]
}

proc ::brenk::gdsii::record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

proc ::brenk::gdsii::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type $value]
}

# One cell holding rectangles {layer datatype x1 y1 x2 y2} in um,
# stored on a 1 nm database grid.
proc ::brenk::gdsii::write {path cell rectangles} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $date]
    append data [text 0x0206 brenk]
    append data [record 0x0305 "[real8 0.001][real8 1e-9]"]
    append data [record 0x0502 $date]
    append data [text 0x0606 $cell]
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [record 0x0800 {}]
        append data [record 0x0D02 [binary format S $layer]]
        append data [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I10 $points]]
        append data [record 0x1100 {}]
    }
    append data [record 0x0700 {}]
    append data [record 0x0400 {}]
    set handle [open $path.tmp wb]
    puts -nonewline $handle $data
    close $handle
    file rename -force $path.tmp $path
}
