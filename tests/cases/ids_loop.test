# ============================================================================
# ids_loop.test   A loop that makes an id written above it
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-2.2 {literal} -body {expr {1 + 1}} -result 2

foreach index {1 2 3} {
    test case-2.$index "loop $index" -body [list set index $index] -result $index
}

cleanupTests
