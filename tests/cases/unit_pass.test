# ============================================================================
# unit_pass.test   Two passing tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {sum} -body {expr {1 + 1}} -result 2
test case-1.2 {join} -body {join {a b} -} -result a-b

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
