# ============================================================================
# views.test   Option checks of brenk::views
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_views_test_[pid]]
file delete -force $scratch

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test views-1.1 {an unknown corner is refused with the known ones named} -body {
    brenk::views brk_c2_x1 -corners {typ fast} -dir $scratch
} -returnCodes error -result {brenk: brenk::views: unknown corner fast (known: typ_1p20V_25C or typ, slow_1p08V_125C or slow)}

test views-1.2 {an unknown option is refused} -body {
    brenk::views brk_c2_x1 -corner typ -dir $scratch
} -returnCodes error -result {brenk: brenk::views: unknown option "-corner"}

test views-1.3 {no cell is refused} -body {
    brenk::views -corners typ -dir $scratch
} -returnCodes error -result {brenk: brenk::views: name at least one cell}

test views-1.4 {a cell with no recipe file is refused and no library is written} -body {
    set saved $::brenk::build
    set ::brenk::build [file join $scratch cells]
    list [catch {brenk::views nokit_cell -corners typ -dir $scratch} message] $message \
        [glob -nocomplain -directory [file join $scratch lib] *]
} -cleanup {
    set ::brenk::build $saved
} -match glob -result {1 {brenk: recipe */nokit_cell/nokit_cell.recipe is missing} {}}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
