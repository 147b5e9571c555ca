# ============================================================================
# make_cell.tcl   Batch build of one release cell in Magic
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set release [file join $root cells release.tcl]

# Magic takes every command-line word for a layout, so the cell comes in
# the environment
set cell [expr {[info exists env(BRENK_CELL)] ? $env(BRENK_CELL) : ""}]

proc stop {message} {
    puts stderr "make_cell.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cell name
# ----------------------------------------------------------------------------

if {$cell eq ""} {
    stop "no cell given (BRENK_CELL)"
}
if {[catch {
    source [file join $root brenk.tcl]
    set names [::brenk::release::cells $release]
} message]} {
    stop $message
}
if {$cell ni $names} {
    stop "$cell is not a cell of $release (cells: [join $names {, }])"
}

# ----------------------------------------------------------------------------
# The one call
# ----------------------------------------------------------------------------

# The release file runs in a child interpreter, as a plain Tcl script, with
# each generator command passed on to this session only when its -name is
# the cell. The other calls return their name and draw nothing.
proc pick {command args} {
    set name ""
    foreach {option value} $args {
        if {$option eq "-name"} {
            set name $value
        }
    }
    if {$name ne $::cell} {
        return $name
    }
    incr ::calls
    return [::brenk::$command {*}$args]
}

set calls 0
set child [interp create]
foreach command $::brenk::release::commands {
    interp alias $child ::brenk::$command {} pick $command
}
set failed [catch {$child eval [list source $release]} message]
interp delete $child
if {$failed} {
    stop $message
}
if {$calls != 1} {
    stop "$release called for $cell $calls times"
}
exit 0
