# ============================================================================
# char.test   Tests of the arc characteriser's log reader
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char arc.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_chartest_[pid]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    set channel [open [file join $::root tests cases char_$name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc typical {text {edge rise}} {
    brenk::char::read_log $text 7 7 1.2 $edge
}

# Replaces one field of one point line (3 delay, 4 transition, 5 hold, 6 final).
proc with_field {text row column field value} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "brk_point $row $column *" $line]} {
            set line [join [lreplace [split $line " "] $field $field $value] " "]
        }
        lappend lines $line
    }
    join $lines "\n"
}

# Reflects every hold and final level about VDD/2, as a falling output shows them.
proc falling {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "brk_point *" $line]} {
            lassign [split $line " "] word row column delay transition hold final
            set line "$word $row $column $delay $transition [expr {1.2 - $hold}] [expr {1.2 - $final}]"
        }
        lappend lines $line
    }
    join $lines "\n"
}

# ----------------------------------------------------------------------------
# Complete log
# ----------------------------------------------------------------------------

test char-1.1 {a complete log gives two 7 by 7 tables in ns} -body {
    lassign [typical [case complete]] delays transitions
    list [llength $delays] [lsort -unique [lmap row $delays {llength $row}]] \
        [llength $transitions] [lsort -unique [lmap row $transitions {llength $row}]]
} -result {7 7 7 7}

test char-1.2 {rows follow input slew and columns follow load} -body {
    lassign [typical [case complete]] delays transitions
    list [lindex $delays 0 0] [lindex $delays 0 6] [lindex $delays 6 0] [lindex $transitions 6 6]
} -result {0.360227 1.32029 0.864179 1.21699}

test char-1.3 {a falling output is read with its levels reflected} -body {
    lindex [typical [falling [case complete]] fall] 0 0 3
} -result 0.682962

# ----------------------------------------------------------------------------
# Broken logs
# ----------------------------------------------------------------------------

test char-2.1 {a missing point fails} -body {
    typical [case missing_point]
} -returnCodes error -result {point 3 4 is missing}

test char-2.2 {a garbled value fails} -body {
    typical [case garbled]
} -returnCodes error -match glob -result {line 187 has a value that is not a number: *}

test char-2.3 {a failed measurement fails on ngspice's message} -body {
    typical [case failed]
} -returnCodes error -result {ngspice, line 96: Error: measure  transition  trig(TARG) : out of interval}

test char-2.4 {a failed measurement fails on the word failed alone} -body {
    typical [regsub -all -line {^Error:.*$} [case failed] {}]
} -returnCodes error -match glob -result {ngspice, line 98: meas tran transition * failed!}

test char-2.5 {a point without a value fails} -body {
    typical [case no_value]
} -returnCodes error -match glob -result {line 277 has 5 fields, expected 6: *}

test char-2.6 {a 6 by 7 grid fails where 7 by 7 is expected} -body {
    typical [case grid_6x7]
} -returnCodes error -result {grid is 6x7, expected 7x7}

test char-2.7 {a point outside the grid fails} -body {
    typical [string map {"brk_point 6 6 " "brk_point 7 6 "} [case complete]]
} -returnCodes error -match glob -result {line * has a point outside the grid: brk_point 7 6 *}

test char-2.8 {a repeated point fails} -body {
    typical [string map {"brk_point 2 3 " "brk_point 2 2 "} [case complete]]
} -returnCodes error -match glob -result {line * repeats point 2 2}

test char-2.9 {a log cut short fails} -body {
    set text [case complete]
    typical [string range $text 0 [string first "brk_point 5 0 " $text]-1]
} -returnCodes error -result {log has no brk_end line}

test char-2.10 {a log without its end line fails} -body {
    typical [string map {brk_end ""} [case complete]]
} -returnCodes error -result {log has no brk_end line}

test char-2.11 {a log without its grid line fails} -body {
    typical [string map {"brk_grid 7 7" ""} [case complete]]
} -returnCodes error -match glob -result {line * comes before the grid line}

test char-2.12 {an unknown brk_ line fails} -body {
    typical [string map {"brk_point 4 4 " "brk_poin 4 4 "} [case complete]]
} -returnCodes error -match glob -result {line * is not understood: brk_poin 4 4 *}

test char-2.13 {an empty log fails} -body {
    typical ""
} -returnCodes error -result {log has no brk_end line}

test char-2.14 {an aborted simulation fails} -body {
    typical "doAnalyses: TRAN:  Timestep too small; aborted\n[case complete]"
} -returnCodes error -match glob -result {ngspice, line 1: *aborted}

test char-2.16 {a transient stopped at the point limit fails} -body {
    typical "1 : condition met: stop  after 2000\ndoAnalyses: pause requested\ntran simulation interrupted\n[case complete]"
} -returnCodes error -result {ngspice, line 3: tran simulation interrupted}

test char-2.15 {a rising output read as falling fails} -body {
    typical [case complete] fall
} -returnCodes error -match glob -result {point 0 0: output was at * V before the edge}

# ----------------------------------------------------------------------------
# Output levels, 10 % of VDD
# ----------------------------------------------------------------------------

test char-3.1 {an output just inside the start band passes} -body {
    lindex [typical [with_field [case complete] 3 3 5 0.1199]] 0 3 3
} -result 0.791914

test char-3.2 {an output just past the start band fails} -body {
    typical [with_field [case complete] 3 3 5 0.1201]
} -returnCodes error -result {point 3 3: output was at 0.1201 V before the edge}

test char-3.3 {an output just inside the end band passes} -body {
    lindex [typical [with_field [case complete] 5 1 6 1.0801]] 0 5 1
} -result 0.907972

test char-3.4 {an output just past the end band fails} -body {
    typical [with_field [case complete] 5 1 6 1.0799]
} -returnCodes error -result {point 5 1: output ended at 1.0799 V}

test char-3.5 {a falling output just past the start band fails} -body {
    typical [with_field [falling [case complete]] 3 3 5 1.0799] fall
} -returnCodes error -result {point 3 3: output was at 1.0799 V before the edge}

test char-3.6 {a falling output just past the end band fails} -body {
    typical [with_field [falling [case complete]] 5 1 6 0.1201] fall
} -returnCodes error -result {point 5 1: output ended at 0.1201 V}

test char-3.7 {a transition of zero fails} -body {
    typical [with_field [case complete] 0 0 4 0]
} -returnCodes error -match glob -result {line * has a transition that is not positive: *}

test char-3.8 {numbers are plain decimals or exponents, never nan or inf} -body {
    lmap value {1.2 -3e-4 .5 7. +1E+3 nan inf 1e "" 0x10 1,2} {brenk::char::is_number $value}
} -result {1 1 1 1 1 0 0 0 0 0 0}

# ----------------------------------------------------------------------------
# Netlist and set-up
# ----------------------------------------------------------------------------

test char-4.1 {CDL MOS cards become subcircuit calls} -body {
    lassign [brenk::char::ngspice_netlist [join {
        ".SUBCKT cell a q VDD VSS $ pins"
        "MN1 q a VSS VSS sg13_lv_nmos w=0.42u"
        "+ l=0.13u ng=1"
        "X1 a q / other"
        ".ENDS"
    } \n] cell] ports cards
    list $ports [lrange [split $cards \n] 1 2]
} -result {{a q VDD VSS} {{XMN1 q a VSS VSS sg13_lv_nmos w=0.42u  l=0.13u ng=1} {X1 a q other}}}

test char-4.2 {a netlist without the cell fails} -body {
    brenk::char::ngspice_netlist ".subckt other a\n.ends\n" cell
} -returnCodes error -result {netlist has no subcircuit cell}

test char-4.3 {an unknown netlist card fails} -body {
    brenk::char::ngspice_netlist ".subckt cell a\n.bipolar\n.ends\n" cell
} -returnCodes error -match glob -result {netlist card .bipolar is not handled: *}

test char-4.4 {a kit without an ngspice set-up fails} -setup {
    set saved $brenk::char::kit
    set brenk::char::kit nokit
} -body {
    brenk::char::prepare {cell brk_c2_x1} typ_1p20V_25C /nonexistent.cdl /tmp
} -cleanup {
    set brenk::char::kit $saved
} -returnCodes error -match glob -result {kit nokit has no ngspice set-up at *}

test char-4.5 {an unknown corner fails} -body {
    brenk::table::corner nokit_1p20V_25C
} -returnCodes error -match glob -result {unknown corner nokit_1p20V_25C *}

test char-4.6 {corners may be given by short name and come back by full name} -body {
    dict get [brenk::char::parse_options {-netlist x.cdl -corners {}} {-corners {slow typ_1p20V_25C}}] \
        -corners
} -result {slow_1p08V_125C typ_1p20V_25C}

test char-4.7 {a corner named twice fails} -body {
    brenk::char::parse_options {-netlist x.cdl -corners {}} {-corners {typ typ_1p20V_25C}}
} -returnCodes error -result {corner typ_1p20V_25C is given twice}

test char-4.8 {an unknown corner option fails} -body {
    brenk::char::parse_options {-netlist x.cdl -corners {}} {-corners {typ fast}}
} -returnCodes error -result {unknown corner fast (known: typ_1p20V_25C or typ, slow_1p08V_125C or slow)}

# ----------------------------------------------------------------------------
# Point limit, a 2 by 2 grid of brk_c2_x1's schematic in ngspice
# ----------------------------------------------------------------------------

# A transient with its step limit at tstop/400 needs at least 401 points
proc small_grid {limit} {
    set saved [list $brenk::table::slews $brenk::table::loads $brenk::char::pointLimit]
    set brenk::table::slews [lrange [brenk::table::slews] 0 1]
    set brenk::table::loads [lrange [brenk::table::loads] 0 1]
    set brenk::char::pointLimit $limit
    set arc {cell brk_c2_x1 pin a edge rise output q output_edge rise
             start {a 0 b 0} side {b 1}}
    set run [file join $::scratch $limit]
    try {
        set results [brenk::char::run_corners $arc [file join $::root cdl brk_c2_x1.cdl] \
                         typ_1p20V_25C $run]
    } finally {
        lassign $saved brenk::table::slews brenk::table::loads brenk::char::pointLimit
    }
    lassign [dict get $results typ_1p20V_25C] status result
    if {$status eq "error"} {
        return [list error $result]
    }
    return [list ok [llength [dict get $result cell_rise]]]
}

test char-5.1 {the deck stops each transient at the point limit} -body {
    set deck [brenk::char::deck {cell c pin a edge rise output q output_edge rise
        start {a 0} side {}} typ_1p20V_25C {a q VDD VSS} /x/c.spice]
    list [regexp -all -line {^stop after } $deck] [regexp -line {^stop after 800$} $deck]
} -result {1 1}

test char-5.2 {a transient within the point limit passes} -body {
    small_grid 800
} -result {ok 2}

test char-5.3 {a transient just past the point limit fails} -body {
    small_grid 400
} -match glob -result {error {ngspice, line *: tran simulation interrupted (log in *)}}

# ----------------------------------------------------------------------------
# ngspice environment, through a stand-in ngspice first on PATH
# ----------------------------------------------------------------------------

# The stand-in prints what it was given and where it ran
proc stand_in {} {
    set folder [file join $::scratch stand_in]
    file mkdir [file join $folder bin] [file join $folder run]
    set program [file join $folder bin ngspice]
    set channel [open $program w]
    puts $channel "#!/bin/sh"
    puts $channel {echo "brk_env PDK=${PDK-unset} OMP_NUM_THREADS=${OMP_NUM_THREADS-unset} $* in $(pwd)"}
    close $channel
    file attributes $program -permissions 0755
    set deck [file join $folder run arc.cir]
    close [open $deck w]
    return [list [file join $folder bin] $deck]
}

proc environment {} {
    lsort -stride 2 [array get ::env]
}

test char-6.1 {ngspice alone gets PDK and one thread, the caller keeps its own} -setup {
    set saved [environment]
    lassign [stand_in] bin deck
    set env(PATH) $bin:$env(PATH)
    set env(PDK) caller_pdk
    unset -nocomplain env(OMP_NUM_THREADS)
    set before [environment]
} -body {
    set results [brenk::char::run_decks [list only $deck]]
    lassign [dict get $results only] status log
    list $status [string trim $log] [expr {[environment] eq $before}]
} -cleanup {
    array unset env
    array set env $saved
} -result [list ok "brk_env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 -b arc.cir in [file join $scratch stand_in run]" 1]

test char-6.2 {ngspice missing from PATH fails every deck} -setup {
    set saved [environment]
    lassign [stand_in] bin deck
    set env(PATH) [file join $scratch stand_in run]
} -body {
    brenk::char::run_decks [list first $deck second $deck]
} -cleanup {
    array unset env
    array set env $saved
} -result {first {error {ngspice did not start: ngspice is not on PATH}} second {error {ngspice did not start: ngspice is not on PATH}}}

# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

test char-7.1 {a corner is found by its full and by its short name} -body {
    list [brenk::table::corner typ_1p20V_25C] [expr {[brenk::table::corner slow] eq
        [brenk::table::corner slow_1p08V_125C]}]
} -result {{name typ_1p20V_25C short typ process tt vdd 1.2 temp 25 mos mos_tt hbt hbt_typ} 1}

test char-7.2 {the slow corner} -body {
    brenk::table::corner slow
} -result {name slow_1p08V_125C short slow process ss vdd 1.08 temp 125 mos mos_ss hbt hbt_wcs}

test char-7.3 {names in table order, full or short} -body {
    list [brenk::table::names] [brenk::table::names -short]
} -result {{typ_1p20V_25C slow_1p08V_125C} {typ slow}}

test char-7.4 {an unknown name form fails} -body {
    brenk::table::names -long
} -returnCodes error -result {bad form "-long": must be -full or -short}

test char-7.5 {a name differing only in case is unknown} -body {
    brenk::table::corner TYP
} -returnCodes error -result {unknown corner TYP (known: typ_1p20V_25C or typ, slow_1p08V_125C or slow)}

test char-7.6 {a missing name fails} -body {
    brenk::table::corner
} -returnCodes error -result {wrong # args: should be "brenk::table::corner name"}

test char-7.7 {the grid is 7 slews by 7 loads and 4 constraint steps} -body {
    list [llength [brenk::table::slews]] [llength [brenk::table::loads]] \
        [llength [brenk::table::constraint]] [lindex [brenk::table::slews] end] \
        [lindex [brenk::table::loads] end]
} -result {7 7 4 2.5074 0.3}

test char-7.8 {the table loads twice in a bare interpreter} -body {
    set child [interp create]
    set path [file join $root tcl brenk table.tcl]
    $child eval [list source $path]
    $child eval {set ::brenk::table::slews {}}
    $child eval [list source $path]
    set said [$child eval {list [::brenk::table::names] [llength [::brenk::table::slews]] \
        [info commands ::brenk::char::*]}]
    interp delete $child
    set said
} -result {{typ_1p20V_25C slow_1p08V_125C} 7 {}}

test char-7.9 {a table of broken rows fails} -setup {
    set saved $brenk::table::corners
    set brenk::table::corners [lrange $saved 0 end-1]
} -body {
    brenk::table::corner typ
} -cleanup {
    set brenk::table::corners $saved
} -returnCodes error -result {corner table does not hold whole rows of 7}

# ----------------------------------------------------------------------------

# Run folders stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
