# ============================================================================
# ids_killed.test   A test file that kills its own tclsh
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-9.1 {first} -body {expr {1 + 1}} -result 2

exec kill -KILL [pid]
