# ============================================================================
# ids_busy.test   One test after about 3000 commands
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

foreach index {1} {
    for {set count 0} {$count < 1000} {incr count} {
        set last $count
    }
    test case-5.$index {after the loop} -body {expr {1 + 1}} -result 2
}

cleanupTests
