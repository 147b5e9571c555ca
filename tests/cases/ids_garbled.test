# ============================================================================
# ids_garbled.test   A test whose body is never closed
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-6.1 {first} -body {expr {1 + 1}} -result 2

test case-6.2 {unclosed} -body {
    expr {2 + 2
} -result 4

test case-6.3 {third} -body {expr {3 + 3}} -result 6

cleanupTests
