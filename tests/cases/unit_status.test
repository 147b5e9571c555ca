# ============================================================================
# unit_status.test   Every test passes, then the file exits with status 3
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
exit 3
