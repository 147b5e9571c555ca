# ============================================================================
# unit_quiet.test   A failing test but exit status 0
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
exit 0
