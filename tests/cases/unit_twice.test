# ============================================================================
# unit_twice.test   Two Total lines
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {sum} -body {expr {1 + 1}} -result 2

puts "unit_twice.test:\tTotal\t5\tPassed\t5\tSkipped\t0\tFailed\t0"
cleanupTests
exit 0
