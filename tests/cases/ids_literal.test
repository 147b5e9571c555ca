# ============================================================================
# ids_literal.test   One literal id written twice
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {first} -body {expr {1 + 1}} -result 2

test case-1.2 {second} -body {expr {2 + 2}} -result 4

test case-1.1 {first again} -body {expr {3 + 3}} -result 6

cleanupTests
