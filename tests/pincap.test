# ============================================================================
# pincap.test   Tests of the pin capacitance characteriser
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char pincap.tcl]
source [file join $root tests helpers.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    set channel [open [file join $::root tests cases pincap_$name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc typical {text {inputs {a b}}} {
    brenk::pincap::read_log $text $inputs 1.2
}

# A log from {pin state rise fall ...} with charges in fC, ending with brk_end.
proc charges {rows {end 1}} {
    set last [format %.6g [dict get [brenk::pincap::timing] stop]]
    set lines {}
    foreach {pin state rise fall} $rows {
        lappend lines "brk_charge $pin $state ${rise}e-15 ${fall}e-15 $last"
    }
    if {$end} {
        lappend lines brk_end
    }
    join $lines "\n"
}

proc picked {result pin} {
    list [dict get $result $pin state] [format %.4g [dict get $result $pin mean]]
}

# ----------------------------------------------------------------------------
# Complete logs
# ----------------------------------------------------------------------------

test pincap-1.1 {a complete log gives each pin at its larger held state, in pF} -body {
    set result [typical [case complete]]
    list [picked $result a] [picked $result b]
} -result {{b=0 0.003276} {a=1 0.00377}}

test pincap-1.2 {every held state is kept with both edges} -body {
    set states [dict get [typical [case complete]] a states]
    list [dict keys $states] [format %.4g [dict get $states b=1 rise]] \
        [format %.4g [dict get $states b=1 fall]]
} -result {{b=0 b=1} 0.003267 0.003268}

test pincap-1.3 {charge is divided by the corner's own supply} -body {
    set result [brenk::pincap::read_log [case slow] {a b} 1.08]
    list [picked $result a] [picked $result b]
} -result {{b=0 0.00317} {a=1 0.003682}}

# ----------------------------------------------------------------------------
# Larger of the held states
# ----------------------------------------------------------------------------

test pincap-2.1 {the first state is larger and comes first} -body {
    picked [typical [charges {a b=0 4.0 4.0 a b=1 3.0 3.0 b a=0 3.0 3.0 b a=1 3.0 3.0}]] a
} -result {b=0 0.003333}

test pincap-2.2 {the first state is larger and comes second} -body {
    picked [typical [charges {a b=1 3.0 3.0 a b=0 4.0 4.0 b a=0 3.0 3.0 b a=1 3.0 3.0}]] a
} -result {b=0 0.003333}

test pincap-2.3 {the second state is larger and comes first} -body {
    picked [typical [charges {b a=1 4.2 4.2 b a=0 3.6 3.6 a b=0 3.0 3.0 a b=1 3.0 3.0}]] b
} -result {a=1 0.0035}

test pincap-2.4 {the second state is larger and comes second} -body {
    picked [typical [charges {b a=0 3.6 3.6 b a=1 4.2 4.2 a b=0 3.0 3.0 a b=1 3.0 3.0}]] b
} -result {a=1 0.0035}

test pincap-2.5 {the mean of both edges decides, not one edge} -body {
    picked [typical [charges {a b=0 3.63 3.57 a b=1 3.58 3.64 b a=0 3.0 3.0 b a=1 3.0 3.0}]] a
} -result {b=1 0.003008}

test pincap-2.6 {three inputs hold the other two at all four patterns} -body {
    brenk::pincap::held_states {a b c} b
} -result {{a 0 c 0} {a 0 c 1} {a 1 c 0} {a 1 c 1}}

test pincap-2.7 {the largest of four states is taken} -body {
    set rows {}
    foreach pin {a b c} {
        foreach state [brenk::pincap::held_states {a b c} $pin] {
            set label [brenk::pincap::state_label $state]
            set value [expr {$label eq "a=1,c=0" ? 5.0 : 3.0}]
            lappend rows $pin $label $value $value
        }
    }
    picked [typical [charges $rows] {a b c}] b
} -result {a=1,c=0 0.004167}

# ----------------------------------------------------------------------------
# Broken logs
# ----------------------------------------------------------------------------

test pincap-3.1 {a missing pin fails} -body {
    typical [with_line [case complete] {brk_charge b *}]
} -returnCodes error -result {pin b has no measurement}

test pincap-3.2 {a missing held state fails} -body {
    typical [with_line [case complete] {brk_charge a b=1 *}]
} -returnCodes error -result {pin a with b=1 has no measurement}

test pincap-3.3 {a failed measurement fails} -body {
    typical [case novector]
} -returnCodes error -result {ngspice, line 43: Error: measure  rise  integ(TRIG) : no such vector as 'i(vbb)'}

test pincap-3.4 {a window outside the run integrates to zero and fails} -body {
    typical [case window]
} -returnCodes error -result {a with b=0: fall capacitance 0 pF is not positive}

test pincap-3.5 {a measurement line with a field missing fails} -body {
    typical [with_line [case complete] {brk_charge b a=0 *} "brk_charge b a=0  4.38362E-15 6.844E-09"]
} -returnCodes error -match glob -result {line * has 4 fields, expected 5: *}

test pincap-3.6 {a garbled value fails} -body {
    typical [with_line [case complete] {brk_charge a b=1 *} "brk_charge a b=1 3.92O94E-15 3.92209E-15 6.844E-09"]
} -returnCodes error -match glob -result {line * has a value that is not a number: *}

test pincap-3.7 {a garbled line outside the known words fails} -body {
    typical [with_line [case complete] {brk_charge a b=1 *} "brk_chrage a b=1 3.92094E-15 3.92209E-15 6.844E-09"]
} -returnCodes error -match glob -result {line * is not understood: brk_chrage *}

test pincap-3.8 {a negative capacitance fails} -body {
    typical [charges {a b=0 -3.9 3.9 a b=1 3.9 3.9 b a=0 4.4 4.4 b a=1 4.5 4.5}]
} -returnCodes error -result {a with b=0: rise capacitance -0.00325 pF is not positive}

test pincap-3.9 {a zero capacitance fails} -body {
    typical [charges {a b=0 3.9 3.9 a b=1 3.9 3.9 b a=0 4.4 4.4 b a=1 0 4.5}]
} -returnCodes error -result {b with a=1: rise capacitance 0 pF is not positive}

test pincap-3.10 {a log cut off before brk_end fails} -body {
    typical [with_line [case complete] brk_end]
} -returnCodes error -result {log has no brk_end line}

test pincap-3.11 {an empty log fails} -body {
    typical ""
} -returnCodes error -result {log has no brk_end line}

test pincap-3.12 {a pin that is not an input fails} -body {
    typical "[charges {q b=0 3.9 3.9} 0]\n[case complete]"
} -returnCodes error -match glob -result {line 1 names no expected pin and state: *}

test pincap-3.13 {a repeated measurement fails} -body {
    typical "[charges {a b=0 3.9 3.9} 0]\n[case complete]"
} -returnCodes error -match glob -result {line * repeats a with b=0}

test pincap-3.14 {a measurement after brk_end fails} -body {
    typical "[case complete]\n[charges {a b=0 3.9 3.9} 0]"
} -returnCodes error -match glob -result {line * follows brk_end: *}

test pincap-3.15 {a transient that stopped early fails} -body {
    typical [with_line [case complete] {brk_charge b a=1 *} "brk_charge b a=1 4.52285E-15 4.52437E-15 6.8E-09"]
} -returnCodes error -result {b with a=1: transient ended at 6.8E-09 s, before 6.844e-09 s}

test pincap-3.17 {a transient stopped at the point limit fails} -body {
    typical [with_line [case complete] {brk_end} "tran simulation interrupted"]
} -returnCodes error -result {ngspice, line 63: tran simulation interrupted}

test pincap-3.16 {an aborted transient fails} -body {
    typical [with_line [case complete] {brk_end} "tran simulation(s) aborted"]
} -returnCodes error -result {ngspice, line 63: tran simulation(s) aborted}

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

# 0.0501 pF and 0.0499 pF at 1.2 V
test pincap-4.1 {a value just above the sanity bound fails} -body {
    typical [charges {a b=0 60.12 60.12 a b=1 3.9 3.9 b a=0 4.4 4.4 b a=1 4.5 4.5}]
} -returnCodes error -result {a with b=0: rise capacitance 0.0501 pF is above 0.05 pF}

test pincap-4.2 {a value just below the sanity bound passes} -body {
    picked [typical [charges {a b=0 59.88 59.88 a b=1 3.9 3.9 b a=0 4.4 4.4 b a=1 4.5 4.5}]] a
} -result {b=0 0.0499}

test pincap-4.3 {edges just over 2 % apart fail} -body {
    typical [charges {a b=0 3.9 3.9 a b=1 3.9 3.9 b a=0 4.0 4.081 b a=1 4.5 4.5}]
} -returnCodes error -result {b with a=0: rise 0.003333 pF and fall 0.003401 pF differ by more than 2.0 %}

test pincap-4.4 {edges just under 2 % apart pass} -body {
    picked [typical [charges {a b=0 3.9 3.9 a b=1 3.9 3.9 b a=0 4.0 4.079 b a=1 3.0 3.0}]] b
} -result {a=0 0.003366}

# ----------------------------------------------------------------------------
# Deck and set-up
# ----------------------------------------------------------------------------

test pincap-5.1 {the ramp is 0.0966 ns from 20 to 80 %} -body {
    format %.4g [dict get [brenk::pincap::timing] ramp]
} -result 1.61e-10

test pincap-5.2 {one transient per pin and held state, on one thread} -body {
    set deck [brenk::pincap::deck brk_c2_x1 {a b} typ_1p20V_25C {a b q VDD VSS} /x/brk_c2_x1.spice]
    list [regexp -all -line {^tran } $deck] [regexp -all -line {^set num_threads=1$} $deck] \
        [regexp -all -line {^echo "brk_charge a b=1 } $deck] [regexp -line {^Xdut a b q vdd 0 brk_c2_x1$} $deck]
} -result {4 1 1 1}

test pincap-5.11 {every transient stops at twice its nominal point count} -body {
    set deck [brenk::pincap::deck brk_c2_x1 {a b} typ_1p20V_25C {a b q VDD VSS} /x/brk_c2_x1.spice]
    set stop [dict get [brenk::pincap::timing] stop]
    list [regexp -all -line {^stop after } $deck] \
        [regexp -line "^stop after [expr {2 * int(ceil($stop / 1e-12))}]\$" $deck]
} -result {1 1}

test pincap-5.3 {the slow corner takes its models, supply and temperature} -body {
    set deck [brenk::pincap::deck brk_c2_x1 {a b} slow_1p08V_125C {a b q VDD VSS} /x/brk_c2_x1.spice]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $deck] [regexp -line {^\.lib cornerHBT\.lib hbt_wcs$} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^Vvdd vdd 0 1\.08$} $deck] \
        [regexp {alter @vb\[pulse\] = \[ 1\.08 1\.08 } $deck]
} -result {1 1 1 1 1}

test pincap-5.4 {an input that is no port fails} -body {
    brenk::pincap::deck brk_c2_x1 {a c} typ_1p20V_25C {a b q VDD VSS} /x/brk_c2_x1.spice
} -returnCodes error -result {brk_c2_x1 has no input port c}

test pincap-5.5 {a cell without VSS fails} -body {
    brenk::pincap::deck brk_c2_x1 {a b} typ_1p20V_25C {a b q VDD} /x/brk_c2_x1.spice
} -returnCodes error -result {brk_c2_x1 needs one VDD and one VSS port, has: a b q VDD}

test pincap-5.6 {an unknown corner fails} -body {
    brenk::pincap::deck brk_c2_x1 {a b} typ_1p80V_25C {a b q VDD VSS} /x/brk_c2_x1.spice
} -returnCodes error -match glob -result {unknown corner typ_1p80V_25C *}

test pincap-5.7 {a kit without an ngspice set-up fails} -setup {
    set saved $brenk::char::kit
    set brenk::char::kit nokit
    set savedRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) /opt/pdk
} -body {
    brenk::pincap::prepare brk_c2_x1 {a b} typ_1p20V_25C /x/brk_c2_x1.spice /tmp/brenk_pincap_test_[pid]
} -cleanup {
    set brenk::char::kit $saved
    if {$savedRoot eq ""} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $savedRoot}
} -returnCodes error -result {kit nokit has no ngspice set-up at /opt/pdk/nokit/libs.tech/ngspice/.spiceinit}

test pincap-5.8 {a corner whose deck cannot be made is reported, not skipped} -body {
    brenk::pincap::run_corners brk_c2_x1 {a b} /x/missing.spice typ_1p20V_25C /tmp/brenk_pincap_test_[pid]
} -match glob -result {typ_1p20V_25C {error *}}

test pincap-5.9 {inputs, reset and set pins come from the recipe} -body {
    brenk::pincap::recipe_inputs [file join $root tests cases pincap_c2r.recipe]
} -result {a b rn}

test pincap-5.10 {a missing recipe fails} -body {
    brenk::pincap::recipe_inputs [file join $root tests cases pincap_none.recipe]
} -returnCodes error -match glob -result {recipe * cannot be read}

# ----------------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------------

test pincap-6.1 {the data file names its command and rounds to 4 digits} -body {
    set results [dict create typ_1p20V_25C [typical [case complete]] \
        slow_1p08V_125C [brenk::pincap::read_log [case slow] {a b} 1.08]]
    set lines [split [brenk::pincap::data_text "tclsh char/pincap.tcl -cell brk_c2_x1" $results] "\n"]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines pincap_*]
} -result {{# Generated by char/pincap.tcl: tclsh char/pincap.tcl -cell brk_c2_x1} {{pincap_typ_1p20V_25C {a 0.003276 b 0.00377}} {pincap_slow_1p08V_125C {a 0.00317 b 0.003682}}}}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
