# ============================================================================
# ids_broken.test   An error between two tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-7.1 {first} -body {expr {1 + 1}} -result 2

error {broken file}

test case-7.2 {second} -body {expr {2 + 2}} -result 4

cleanupTests
