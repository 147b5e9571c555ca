# ============================================================================
# unit_timing.test   A passing test that prints a timing line
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-3.1 {timed} -body {
    puts "timing: stand-in run, 1.5 s"
    puts "other output"
    expr {2 * 3}
} -result 6

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
