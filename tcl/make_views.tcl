# ============================================================================
# make_views.tcl   Library views of the built cells, for tclsh
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk
if {[info commands ::brenk::files::write] eq ""} {
    source [file join $root tcl brenk files.tcl]
}

# Byte for byte, so that a view compares equal to its cell's file
proc copy {source target} {
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    ::brenk::files::write $target $bytes -binary
}

# The release's views start from empty folders, because brenk::views keeps
# the other cells of a library that it finds, such as one built at the
# prompt
set folder [file join $root build views]
set cells $argv
if {[catch {
    foreach kind {lib verilog cdl lef} {
        file delete -force [file join $folder $kind]
    }
    brenk::views {*}$cells -corners {typ slow} -dir $folder
    foreach kind {cdl lef} target {cdl lef} {
        file mkdir [file join $folder $target]
        foreach cell $cells {
            copy [file join $root build cells $cell $cell.$kind] \
                [file join $folder $target $cell.$kind]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
puts "views: [join $cells]"
