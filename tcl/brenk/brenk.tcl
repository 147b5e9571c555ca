# ============================================================================
# brenk.tcl   Brenk package core
# ============================================================================

namespace eval ::brenk {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    # recipes by cell name, and the cells this session has drawn
    variable recipes [dict create]
    variable made    [dict create]

    # output folder for built cells
    variable build [file join $root build cells]
}

proc ::brenk::fail {message} {
    return -code error -errorcode {BRENK} "brenk: $message"
}

foreach part {options recipe sticks cdl lef liberty verilog views} {
    source [file join $::brenk::home $part.tcl]
}

# Drawing needs Magic; the writers and option checks load anywhere
if {[info commands ::magic::gencell] ne ""} {
    source [file join $::brenk::home draw.tcl]
}

package provide brenk 0.1
