# ============================================================================
# unit.test   Tests of the unit-test stage runner
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_unit_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and printed lines of a stage over case files. Times vary, so
# each "(N s)" is shown as "(- s)".
proc stage {args} {
    set files [lmap name $args {
        expr {[string match *.test $name] ? [file join $::cases $name] : $name}
    }]
    set status 0
    if {[catch {exec bash [file join $::root tests unit.sh] \
                    [file join $::scratch unit.out] {*}$files 2>@1} said options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "unit.sh did not run: $said"
        }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $said "\n"] {
        regsub {\(\d+ s\)$} $line {(- s)}
    }]
    list $status $lines
}

# Result lines only, without a failing file's own output
proc verdicts {args} {
    lassign [stage {*}$args] status lines
    list $status [lsearch -all -inline -regexp $lines {^(unit_\S+\.test: |\d+ passed|failing|no test)}]
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

test unit-1.1 {passing files give their Total lines, times and sum} -body {
    stage unit_pass.test unit_pass.test
} -result {0 {{unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {4 passed, 0 failed}}}

test unit-1.2 {a failing test fails the stage and names its file} -body {
    verdicts unit_pass.test unit_fail.test
} -result {1 {{unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {unit_fail.test: Total 2 Passed 1 Skipped 0 Failed 1 (- s)} {3 passed, 1 failed} {failing test files: unit_fail.test}}}

test unit-1.3 {the failing file comes first or last, with the same verdict} -body {
    verdicts unit_fail.test unit_pass.test
} -result {1 {{unit_fail.test: Total 2 Passed 1 Skipped 0 Failed 1 (- s)} {unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {3 passed, 1 failed} {failing test files: unit_fail.test}}}

test unit-1.4 {a failing file shows its own output} -body {
    lassign [stage unit_fail.test] status lines
    list $status [lsearch -all -inline -glob $lines "==== case-1.2*"]
} -result {1 {{==== case-1.2 wrong sum FAILED} {==== case-1.2 FAILED}}}

test unit-1.5 {a file that crashes before its Total line fails} -body {
    verdicts unit_crash.test unit_pass.test
} -result {1 {{unit_crash.test: no Total line, exit status 1 (- s)} {unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {2 passed, 0 failed} {failing test files: unit_crash.test}}}

test unit-1.6 {a file stopped at the command limit fails with status 124} -body {
    verdicts unit_limit.test
} -result {1 {{unit_limit.test: no Total line, exit status 124 (- s)} {0 passed, 0 failed} {failing test files: unit_limit.test}}}

test unit-1.7 {a failed test with exit status 0 fails} -body {
    verdicts unit_quiet.test
} -result {1 {{unit_quiet.test: Total 1 Passed 0 Skipped 0 Failed 1 (- s)} {0 passed, 1 failed} {failing test files: unit_quiet.test}}}

test unit-1.8 {a nonzero exit status after passing tests fails} -body {
    verdicts unit_status.test
} -result {1 {{unit_status.test: Total 1 Passed 1 Skipped 0 Failed 0, exit status 3 (- s)} {1 passed, 0 failed} {failing test files: unit_status.test}}}

test unit-1.9 {two Total lines fail} -body {
    verdicts unit_twice.test
} -result {1 {{unit_twice.test: 2 Total lines, exit status 0 (- s)} {0 passed, 0 failed} {failing test files: unit_twice.test}}}

test unit-1.10 {a Total line of another file fails} -body {
    verdicts unit_other.test
} -result {1 {{unit_other.test: Total 1 Passed 1 Skipped 0 Failed 0, Total line names other.test (- s)} {1 passed, 0 failed} {failing test files: unit_other.test}}}

test unit-1.11 {a missing file fails} -body {
    verdicts unit_none.test
} -result {1 {{unit_none.test: no Total line, exit status 1 (- s)} {0 passed, 0 failed} {failing test files: unit_none.test}}}

test unit-1.12 {every failing file is named, in run order} -body {
    lindex [verdicts unit_limit.test unit_pass.test unit_fail.test] 1 end
} -result {failing test files: unit_limit.test unit_fail.test}

# ----------------------------------------------------------------------------
# Runner and output file
# ----------------------------------------------------------------------------

test unit-2.1 {files after -with run with that command} -body {
    verdicts unit_pass.test -with tclsh unit_pass.test
} -result {0 {{unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {4 passed, 0 failed}}}

test unit-2.2 {a runner that is not installed fails its files} -body {
    verdicts unit_pass.test -with brenk_no_runner unit_pass.test
} -result {1 {{unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} {unit_pass.test: no Total line, exit status 127 (- s)} {2 passed, 0 failed} {failing test files: unit_pass.test}}}

test unit-2.6 {a passing file's timing lines reach the stage log and its other output does not} -body {
    stage unit_timing.test
} -result {0 {{timing: stand-in run, 1.5 s} {unit_timing.test: Total 1 Passed 1 Skipped 0 Failed 0 (- s)} {1 passed, 0 failed}}}

test unit-2.7 {a timing line reaches the stage log while its file still runs} -body {
    set seen [file join $scratch 2.7.seen]
    set env(BRENK_UNIT_SEEN) $seen
    set channel [open |[list bash [file join $root tests unit.sh] \
        [file join $scratch 2.7.out] [file join $cases unit_stream.test]] r]
    set first [gets $channel]
    close [open $seen w]
    set rest [split [string trim [read $channel]] "\n"]
    set status [catch {close $channel}]
    list $first [lmap line $rest {regsub {\(\d+ s\)$} $line {(- s)}}] $status
} -cleanup {
    unset -nocomplain env(BRENK_UNIT_SEEN)
} -result {{timing: stand-in run, 0.1 s} {{unit_stream.test: Total 1 Passed 1 Skipped 0 Failed 0 (- s)} {1 passed, 0 failed}} 0}

test unit-2.8 {a failing file's timing lines come as printed and again with its output} -body {
    set env(BRENK_UNIT_SEEN) [file join $scratch 2.8.none]
    set env(BRENK_UNIT_POLLS) 1
    lassign [stage unit_stream.test] status lines
    list $status [lsearch -all -inline -regexp $lines {^(timing: |unit_stream\.test: Total )}]
} -cleanup {
    unset -nocomplain env(BRENK_UNIT_SEEN) env(BRENK_UNIT_POLLS)
} -result {1 {{timing: stand-in run, 0.1 s} {timing: stand-in run, 0.1 s} {unit_stream.test: Total 1 Passed 0 Skipped 0 Failed 1 (- s)}}}

test unit-2.3 {a stage without test files fails} -body {
    verdicts -with tclsh
} -result {1 {{0 passed, 0 failed} {no test files were run}}}

test unit-2.4 {the output file holds every file's whole output in order} -body {
    stage unit_pass.test unit_fail.test unit_limit.test
    set lines [split [contents [file join $scratch unit.out]] "\n"]
    list [lsearch -all -inline -regexp $lines {Total|FAILED|stopped}]
} -result {{{unit_pass.test:	Total	2	Passed	2	Skipped	0	Failed	0} {==== case-1.2 wrong sum FAILED} {==== case-1.2 FAILED} {unit_fail.test:	Total	2	Passed	1	Skipped	0	Failed	1} {magic.sh: unit_limit.test stopped after 300 commands}}}

test unit-2.5 {a result line is printed when its file ends, before the next starts} -body {
    set channel [open |[list bash [file join $root tests unit.sh] \
        [file join $scratch 2.5.out] [file join $cases unit_pass.test] \
        -with sleep 2] r]
    fconfigure $channel -blocking 1
    set first [gets $channel]
    set early [expr {[catch {exec kill -0 [pid $channel]}] == 0}]
    catch {close $channel}
    list [regsub {\(\d+ s\)$} $first {(- s)}] $early
} -result {{unit_pass.test: Total 2 Passed 2 Skipped 0 Failed 0 (- s)} 1}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
