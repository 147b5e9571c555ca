# ============================================================================
# ids_twin.test   Holds case-1.2 of ids_clean.test again
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.2 {second} -body {expr {2 + 2}} -result 4

test case-9.1 {own} -body {expr {3 + 3}} -result 6

cleanupTests
