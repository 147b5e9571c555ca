# ============================================================================
# unit_stream.test   A timing line that must be seen before the file ends
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

# The reader creates the file named in BRENK_UNIT_SEEN once it has the
# timing line. The wait is bounded by a count of polls 50 ms apart,
# BRENK_UNIT_POLLS or 200.
set limit 200
if {[info exists env(BRENK_UNIT_POLLS)]} {
    set limit $env(BRENK_UNIT_POLLS)
}

test case-4.1 {the timing line is read while the file still runs} -body {
    puts "timing: stand-in run, 0.1 s"
    flush stdout
    set polls 0
    while {![file exists $env(BRENK_UNIT_SEEN)] && [incr polls] < $limit} {
        after 50
    }
    file exists $env(BRENK_UNIT_SEEN)
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
