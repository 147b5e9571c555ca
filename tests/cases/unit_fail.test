# ============================================================================
# unit_fail.test   One passing and one failing test
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {sum} -body {expr {1 + 1}} -result 2
test case-1.2 {wrong sum} -body {expr {1 + 1}} -result 3

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
