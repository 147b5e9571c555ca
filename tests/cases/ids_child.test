# ============================================================================
# ids_child.test   One test after about 3000 commands in a child interpreter
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set child [interp create -safe]
$child eval {
    for {set count 0} {$count < 1000} {incr count} {
        set last $count
    }
}
interp delete $child

test case-8.1 {after the child} -body {expr {1 + 1}} -result 2

cleanupTests
