# ============================================================================
# stamps.test   Build stamps against cells rebuilt outside make cells
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_stamps_test_[pid]]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

foreach tool {make magic} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "stamps.test: missing tool $tool"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# A project copy with the release built
# ----------------------------------------------------------------------------

# Only what the build stamps depend on is copied
file delete -force $scratch
file mkdir $scratch
foreach part {Makefile brenk.tcl cells tcl char} {
    file copy [file join $root $part] [file join $scratch $part]
}

proc make_in {args} {
    set code [catch {exec make -C $::scratch {*}$args 2>@1} output]
    return [list $code $output]
}

# make -q answers 0 when the target is up to date and 1 when it is not
proc up_to_date {target} {
    lassign [make_in -q $target] code
    return [expr {$code == 0}]
}

# Later stamps touched in order, as the steps would leave them
proc stamped {} {
    foreach stamp {extract char views} {
        exec touch [file join $::scratch build $stamp.stamp]
    }
}

# One generator call at Magic's prompt, in a new session
proc at_prompt {call} {
    set script [file join $::scratch prompt.tcl]
    set handle [open $script w]
    puts $handle "source [file join $::scratch brenk.tcl]"
    puts $handle "if {\[catch {$call} message\]} {puts stderr \$message; exit 1}"
    puts $handle "exit 0"
    close $handle
    return [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script </dev/null 2>@1} output]
}

proc recipe_text {cell} {
    set handle [open [file join $::scratch build cells $cell $cell.recipe]]
    set text [read $handle]
    close $handle
    return $text
}

lassign [make_in cells] code output
if {$code} {
    puts stderr "stamps.test: make cells failed in the copy: $output"
    exit 1
}
stamped

# ----------------------------------------------------------------------------
# Rebuilds
# ----------------------------------------------------------------------------

test stamps-1.1 {the views of a fresh build are up to date} -body {
    up_to_date views
} -result 1

test stamps-1.2 {make cell of a release cell keeps the views up to date} -body {
    set before [recipe_text brk_c2a_x1]
    lassign [make_in cell CELL=brk_c2a_x1] code
    list $code [expr {[recipe_text brk_c2a_x1] eq $before}] [up_to_date views]
} -result {0 1 1}

test stamps-1.3 {a prompt build of the same recipe keeps the views up to date} -body {
    list [at_prompt {brenk::celem -inputs {a b} -plus b -name brk_c2a_x1}] \
        [up_to_date views]
} -result {0 1}

test stamps-1.4 {a prompt build of another recipe under a release name makes the views stale} -body {
    list [at_prompt {brenk::celem -inputs {a b} -reset rn -name brk_c2a_x1}] \
        [up_to_date views] [up_to_date cells] [up_to_date block]
} -result {0 0 0 0}

test stamps-1.5 {make cells then rebuilds the release recipe} -body {
    lassign [make_in cells] code
    stamped
    list $code [string match "*reset {}*" [recipe_text brk_c2a_x1]] [up_to_date views]
} -result {0 1 1}

test stamps-1.6 {a cell of a user's own built at the prompt makes the views stale} -body {
    list [at_prompt {brenk::celem -inputs {a b} -style dpl -name brk_own_x1}] [up_to_date views]
} -result {0 0}

test stamps-1.7 {make cells keeps a user's own cell} -body {
    lassign [make_in cells] code
    stamped
    list $code [file exists [file join $scratch build cells brk_own_x1 brk_own_x1.recipe]] \
        [up_to_date views]
} -result {0 1 1}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
