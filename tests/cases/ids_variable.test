# ============================================================================
# ids_variable.test   A loop over a list set at file level
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set indices {1 2}

foreach index $indices {
    test case-4.$index "index $index" -body [list set index $index] -result $index
}

cleanupTests
