# ============================================================================
# speed.test   Tests of the characterisation benchmark's verdict
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char speed.tcl]

# ----------------------------------------------------------------------------
# Worst error of a table
# ----------------------------------------------------------------------------

test speed-1.1 {the larger error is found in either position} -body {
    lmap found [list [brenk::speed::worst {{1.0 2.0}} {{1.005 2.03}}] \
                    [brenk::speed::worst {{2.0 1.0}} {{2.03 1.005}}]] {
        lreplace $found 0 0 [format %.3f [lindex $found 0]]
    }
} -result {{1.478 0 1 2.0 2.03} {1.478 0 0 2.0 2.03}}

test speed-1.2 {a large value is held to 1 %, just inside and just past} -body {
    lmap value {1.0099 1.0101} {
        format %.2f [lindex [brenk::speed::worst [list [list $value]] {{1.0}}] 0]
    }
} -result {0.99 1.01}

test speed-1.3 {a small value is held to 1 ps, just inside and just past} -body {
    lmap value {0.0509 0.0511} {
        format %.2f [lindex [brenk::speed::worst [list [list $value]] {{0.05}}] 0]
    }
} -result {0.90 1.10}

test speed-1.4 {tables of other sizes fail} -body {
    list [catch {brenk::speed::worst {{1 2} {3 4}} {{1 2}}} said] $said \
        [catch {brenk::speed::worst {{1 2} {3}} {{1 2} {3 4}}} said] $said
} -result {1 {tables differ in their row count} 1 {tables differ in their column count in row 1}}

test speed-1.5 {a value that is not a number fails} -body {
    list [catch {brenk::speed::worst {{1 nan}} {{1 2}}} said] $said \
        [catch {brenk::speed::worst {{1 2}} {{1 {}}}} said] $said
} -result {1 {point 0,1 holds "nan" against "2", not two numbers} 1 {point 0,1 holds "2" against "", not two numbers}}

test speed-1.6 {an empty table gives no share, which the verdict refuses} -body {
    set share [lindex [brenk::speed::worst {} {}] 0]
    list $share [catch {brenk::speed::judge 100 [list [list empty $share]]} said] $said
} -result {-1 1 {share of empty "-1" is not a number of zero or more}}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

test speed-2.1 {a projection at the budget passes and just past it fails} -body {
    list [brenk::speed::judge 900 {}] [brenk::speed::judge 900.5 {}]
} -result {{} {{stage projected to 900 s, past 900 s}}}

test speed-2.2 {a share of 1 passes and one just past fails, in either order} -body {
    list [brenk::speed::judge 100 {{first 1.0} {second 0.2}}] \
        [brenk::speed::judge 100 {{first 0.2} {second 1.001}}] \
        [brenk::speed::judge 100 {{first 1.001} {second 0.2}}]
} -result {{} {{second: worst error 1.00 of its bound}} {{first: worst error 1.00 of its bound}}}

test speed-2.3 {a garbled projection or share fails} -body {
    list [catch {brenk::speed::judge {} {}} said] $said \
        [catch {brenk::speed::judge 100 {{first x}}} said] $said
} -result {1 {projected time "" is not a number} 1 {share of first "x" is not a number of zero or more}}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
