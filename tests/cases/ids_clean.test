# ============================================================================
# ids_clean.test   Distinct ids, three of them made in a loop
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test case-1.1 {first} -body {expr {1 + 1}} -result 2

test case-1.2 {second} -body {expr {2 + 2}} -result 4

foreach {index value} {1 a 2 b 3 c} {
    test case-2.$index "value $value" -body [list set value $value] -result $value
}

cleanupTests
