# ============================================================================
# cdl.tcl   CDL schematic writer
# ============================================================================

if {[info commands ::brenk::files::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] files.tcl]
}

namespace eval ::brenk::cdl {}

proc ::brenk::cdl::number {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

proc ::brenk::cdl::text {recipe} {
    set name [dict get $recipe name]
    set ports [dict get $recipe ports]
    set outputs [::brenk::liberty::output_pins [dict get $recipe function]]
    set info {}
    foreach port $ports {
        switch -- $port {
            VDD - VSS {set direction B}
            default {set direction [expr {$port in $outputs ? "O" : "I"}]}
        }
        lappend info $port:$direction
    }
    set lines [list "* $name, written by the Brenk generator from its recipe" \
                   ".SUBCKT $name [join $ports]" "*.PININFO [join $info]"]
    foreach device [dict get $recipe devices] {
        lassign $device device_name model drain gate source bulk width length
        lappend lines [format "%s %s %s %s %s %s w=%su l=%su ng=1" \
            $device_name $drain $gate $source $bulk $model \
            [number $width] [number $length]]
    }
    lappend lines ".ENDS"
    return "[join $lines \n]\n"
}

proc ::brenk::cdl::write {recipe path} {
    ::brenk::files::write $path [text $recipe]
}
