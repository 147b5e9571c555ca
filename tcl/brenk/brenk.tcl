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

foreach part {rules table files release options recipe place cdl lef liberty verilog views} {
    source [file join $::brenk::home $part.tcl]
}

# Cell families, one file each beside the release file
namespace eval ::brenk::cells {}
foreach path [lsort [glob -directory [file join $::brenk::root cells] *.tcl]] {
    if {[file tail $path] ne "release.tcl"} {
        source $path
    }
}

# Drawing needs Magic; the writers and option checks load anywhere
if {[info commands ::magic::gencell] ne ""} {
    source [file join $::brenk::home draw.tcl]
}

package provide brenk 0.1
