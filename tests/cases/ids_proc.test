# ============================================================================
# ids_proc.test   A procedure that makes one id twice
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

proc cases {indices} {
    foreach index $indices {
        test case-3.$index "index $index" -body [list set index $index] -result $index
    }
}

cases {1 2}
cases {1}

cleanupTests
