# ============================================================================
# make_cells.tcl   Batch build of the release cells in Magic
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    source [file join $root brenk.tcl]
    source [file join $root cells release.tcl]
} message]} {
    puts stderr $message
    exit 1
}
puts "built: [dict keys $::brenk::recipes]"
exit 0
