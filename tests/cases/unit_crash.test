# ============================================================================
# unit_crash.test   Stops on an error before its Total line
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {sum} -body {expr {1 + 1}} -result 2
error "crashed before cleanup"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
