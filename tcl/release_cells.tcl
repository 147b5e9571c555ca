# ============================================================================
# release_cells.tcl   Cell names of the release file, for make
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk release.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tcl/release_cells.tcl ?RELEASE_FILE?"
    exit 2
}
set path [file join $root cells release.tcl]
if {[llength $argv]} {
    set path [lindex $argv 0]
}

if {[catch {::brenk::release::cells $path} cells]} {
    puts stderr "release_cells.tcl: $cells"
    exit 1
}
puts [join $cells "\n"]
