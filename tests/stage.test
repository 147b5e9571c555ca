# ============================================================================
# stage.test   Tests of the characterisation stage
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_stagetest_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_path {name} {
    file join $::root tests cases $name
}

set c2r         [brenk::stage::read_recipe [case_path stage_c2r.recipe]]
set c2rFunction [dict get $c2r function]
set mutex {kind table inputs {r1 r2} nodes {IG1 IG2} outputs {g1 IG1 g2 IG2} rows {
    {L L : - - : L L} {H L : - - : H L} {L H : - - : L H}
    {H H : L L : H L} {H H : H L : N N} {H H : L H : N N} {H H : H H : X X}}}

proc determined {levels} {
    brenk::stage::determined brk_c2r_x1 $::c2rFunction $levels
}

# The recipe with its arcs replaced
proc with_arcs {arcs} {
    dict replace $::c2r arcs $arcs
}

# Two delay logs of brk_c2a_x1 a fall to q fall, side input b at 0 and at 1,
# and the recovery and removal logs of brk_c2r_x1 rn rise against a fall
proc plan {{order {b0 b1}}} {
    set plan {}
    foreach side $order {
        dict set plan brk_c2a_x1/typ/$side {brk_c2a_x1 typ_1p20V_25C {a fall q fall}}
    }
    dict set plan brk_c2r_x1/typ/arc7 {brk_c2r_x1 typ_1p20V_25C {recovery rn rise a fall}}
    dict set plan brk_c2r_x1/typ/arc8 {brk_c2r_x1 typ_1p20V_25C {removal rn rise a fall}}
    return $plan
}

proc results {} {
    dict create \
        brk_c2a_x1/typ/b0   [list ok [case stage_c2a_fall_b0.log] 1.5] \
        brk_c2a_x1/typ/b1   [list ok [case stage_c2a_fall_b1.log] 2.0] \
        brk_c2r_x1/typ/arc7 [list ok [case constraint_recovery.log] 3.0] \
        brk_c2r_x1/typ/arc8 [list ok [case constraint_removal.log] 4.0]
}

proc constraint_table {text} {
    brenk::constraint::read_log $text 4
}

# The stage command with its folders under scratch, so that no test can
# touch the build folder
proc stage {args} {
    set folder [file join $::scratch main]
    brenk::stage::main [list -run [file join $folder run] -out [file join $folder out] \
        -extracted [file join $folder extracted] {*}$args]
}

set recovery {cell brk_c2r_x1 constraint recovery pin rn edge rise related a
              related_edge fall output q output_edge rise start {a 1 b 1 rn 0}}
set c2rPorts {a b rn q VDD VSS}

proc constraint_deck {arc} {
    brenk::constraint::deck $arc typ_1p20V_25C $::c2rPorts /x/brk_c2r_x1.spice
}

proc refused {command} {
    catch {uplevel 1 $command} message
    return $message
}

# Deck lines of the inputs and of the hold measurement
proc stimulus {side} {
    set deck [brenk::char::deck [dict create cell c pin a edge rise output q \
        output_edge rise start {a 0 b 0 c 1} side $side] typ_1p20V_25C \
        {a b c q VDD VSS} /x/c.spice]
    lsearch -all -inline -regexp [split $deck \n] {^V[abc] |meas tran hold|alter @va}
}

# ----------------------------------------------------------------------------
# Recipes
# ----------------------------------------------------------------------------

test stage-1.1 {recipe lines are merged, comments and blank lines skipped} -body {
    list [dict keys $c2r] [llength [dict get $c2r arcs]] [dict get $c2r ports]
} -result {{name function ports arcs} 10 {a b rn q VDD VSS}}

test stage-1.2 {a recipe without arcs fails} -body {
    brenk::stage::read_recipe [case_path pincap_c2r.recipe]
} -returnCodes error -match glob -result {recipe */tests/cases/pincap_c2r.recipe has no arcs}

test stage-1.3 {a missing recipe fails} -body {
    brenk::stage::read_recipe [file join $scratch absent.recipe]
} -returnCodes error -result "recipe [file join $scratch absent.recipe] cannot be read"

test stage-1.4 {a recipe line that is no dict fails} -body {
    brenk::stage::read_recipe [case_path stage_garbled.recipe]
} -returnCodes error -match glob -result {recipe */stage_garbled.recipe has a line that is no dict: arcs}

test stage-1.5 {a folder in place of the recipe fails} -body {
    brenk::stage::read_recipe $scratch
} -returnCodes error -result "recipe $scratch cannot be read"

# ----------------------------------------------------------------------------
# Start levels
# ----------------------------------------------------------------------------

test stage-2.1 {statetable rows are split into levels, state and next state} -body {
    brenk::stage::rows brk_c2r_x1 $c2rFunction
} -result {{{- - L} - L} {{H H H} - H} {{L L H} - L} {{H L H} - N} {{L H H} - N}}

test stage-2.2 {reset or equal inputs set the state, unequal inputs leave it open} -body {
    lmap levels {{a 1 b 1 rn 0} {a 0 b 0 rn 1} {a 1 b 1 rn 1} {a 1 b 0 rn 1} {a 0 b 1 rn 1}} {
        determined $levels
    }
} -result {1 1 1 0 0}

test stage-2.3 {a mutex with both requests high is left open by its tie rows} -body {
    lmap levels {{r1 0 r2 0} {r1 1 r2 0} {r1 0 r2 1} {r1 1 r2 1}} {
        brenk::stage::determined brk_mutex2_x1 $mutex $levels
    }
} -result {1 1 1 0}

test stage-2.4 {levels that miss an input fail} -body {
    determined {a 1 b 1}
} -returnCodes error -result {brk_c2r_x1: levels give no value for input rn}

test stage-2.5 {a level other than 0 or 1 fails} -body {
    determined {a 1 b 1 rn 2}
} -returnCodes error -match glob -result {brk_c2r_x1: *rn*}

# The rows below give no next state for node level H, so the state
# after r1 and r2 high depends on where the node was
test stage-2.6 {rows that cover only some states leave the state open} -body {
    brenk::stage::determined brk_part_x1 {kind table inputs {r1 r2} nodes IG
        outputs {g IG} rows {{H H : L : H} {L L : - : L}}} {r1 1 r2 1}
} -result 0

test stage-2.7 {every arc of the recipe starts from a set state} -body {
    llength [brenk::stage::check_arcs $c2r]
} -result 10

test stage-2.8 {an arc that starts from a held state fails} -body {
    brenk::stage::check_arcs [with_arcs {{pin a edge rise output q output_edge rise
        start {rn 1 a 1 b 0} side {rn 1 b 1}}}]
} -returnCodes error -result {brk_c2r_x1: a rise to q rise starts from levels that leave the state open: rn 1 a 1 b 0}

test stage-2.9 {a delay arc without its side and a constraint arc without its related pin fail} -body {
    list [refused {brenk::stage::check_arcs [with_arcs {{pin a edge rise output q
            output_edge rise start {rn 1 a 0 b 0}}}]}] \
        [refused {brenk::stage::check_arcs [with_arcs {{constraint recovery pin rn edge rise
            related_edge fall output q output_edge rise start {a 1 b 1 rn 0}}}]}]
} -match glob -result {{brk_c2r_x1: an arc has no side: *} {brk_c2r_x1: an arc has no related: *}}

test stage-2.10 {a recipe with an empty arc list fails} -body {
    brenk::stage::check_arcs [with_arcs {}]
} -returnCodes error -result {brk_c2r_x1 has no arcs}

# ----------------------------------------------------------------------------
# Table keys and side states
# ----------------------------------------------------------------------------

test stage-3.1 {delay arcs are keyed by pins and edges, constraints by their kind first} -body {
    lmap arc [lrange [dict get $c2r arcs] 5 6] {brenk::stage::table_key $arc}
} -result {{rn rise q rise} {recovery rn rise a fall}}

test stage-3.2 {side states of one arc share its key} -body {
    expr {[brenk::stage::table_key {pin a edge fall output q output_edge fall side {b 0}}] eq
          [brenk::stage::table_key {pin a edge fall output q output_edge fall side {b 1}}]}
} -result 1

# Each state wins somewhere, and the slower state's slew is the smaller one
# at two of the points
set sideStates {
    {{{1 4} {2 3}}     {{10 40} {20 30}}}
    {{{2 3} {1 4}}     {{5 45} {25 35}}}
    {{{1.5 5} {0 0}}   {{1 2} {3 4}}}
}

test stage-3.3 {each point takes the slower delay and that state's slew, in either order} -body {
    list [brenk::stage::slowest [lrange $sideStates 0 1]] \
        [brenk::stage::slowest [lreverse [lrange $sideStates 0 1]]]
} -result {{{{2 4} {2 4}} {{5 40} {20 35}}} {{{2 4} {2 4}} {{5 40} {20 35}}}}

test stage-3.4 {three side states give one table whatever their order} -body {
    lsort -unique [lmap order {{0 1 2} {2 0 1} {1 2 0} {2 1 0}} {
        brenk::stage::slowest [lmap index $order {lindex $sideStates $index}]
    }]
} -result {{{{2 5} {2 4}} {{5 2} {20 35}}}}

test stage-3.5 {one side state is kept as measured} -body {
    brenk::stage::slowest [lrange $sideStates 0 0]
} -result {{{1 4} {2 3}} {{10 40} {20 30}}}

test stage-3.6 {no side state fails} -body {
    brenk::stage::slowest {}
} -returnCodes error -result {no side state was measured}

test stage-3.7 {side states of other sizes fail} -body {
    list [refused {brenk::stage::slowest {{{{1 2}} {{1 2}}} {{{1 2} {3 4}} {{1 2} {3 4}}}}}] \
        [refused {brenk::stage::slowest {{{{1 2}} {{1 2}}} {{{1 2 3}} {{1 2 3}}}}}]
} -result {{side states disagree in their row count} {side states disagree in their column count}}

test stage-3.8 {a side state holding a value that is not a number fails} -body {
    brenk::stage::slowest {{{{1 2}} {{10 20}}} {{{abc 1}} {{30 40}}}}
} -returnCodes error -match glob -result *

test stage-3.9 {a side state without its slew table fails} -body {
    brenk::stage::slowest {{{{1 2}} {{10 20}}} {{{3 1}} {}}}
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Logs of many runs
# ----------------------------------------------------------------------------

# At point 0 0 the state with b at 1 is slower, at 0 1 the one with b at 0
test stage-4.1 {real side states are merged point by point} -body {
    lassign [brenk::stage::collect [plan] [results]] tables
    lassign [dict get $tables brk_c2a_x1 typ_1p20V_25C {a fall q fall}] delays transitions sides
    list $sides [lrange [lindex $delays 0] 0 1] [lrange [lindex $transitions 0] 0 1] \
        [llength $delays] [llength [lindex $transitions 6]]
} -result {2 {0.106488 0.172256} {0.031242 0.095989} 7 7}

test stage-4.2 {the order of the runs does not change the merged tables} -body {
    expr {[lindex [brenk::stage::collect [plan {b0 b1}] [results]] 0] eq
          [lindex [brenk::stage::collect [plan {b1 b0}] [results]] 0]}
} -result 1

test stage-4.3 {constraint logs give their 4 by 4 tables} -body {
    lassign [brenk::stage::collect [plan] [results]] tables
    set cell [dict get $tables brk_c2r_x1 typ_1p20V_25C]
    list [dict keys $cell] [lindex [dict get $cell {recovery rn rise a fall}] 0] \
        [lindex [dict get $cell {removal rn rise a fall}] 3 3]
} -result {{{recovery rn rise a fall} {removal rn rise a fall}} {0.153125 0.436719 0.940625 1.79375} -0.911719}

test stage-4.4 {process seconds and transients are summed per cell} -body {
    lrange [brenk::stage::collect [plan] [results]] 1 2
} -result {{brk_c2a_x1 3.5 brk_c2r_x1 7.0} {brk_c2a_x1 98 brk_c2r_x1 23}}

test stage-4.5 {every failed run is named} -body {
    set results [results]
    dict set results brk_c2a_x1/typ/b1 {error {ngspice did not start: ngspice is not on PATH}}
    dict set results brk_c2r_x1/typ/arc8 [list ok [string map \
        {"brk_point 2 2 -6.35156E-10 10" "brk_open 2 2 -3e-09 -2.9e-09 30"} \
        [case constraint_removal.log]] 4.0]
    brenk::stage::collect [plan] $results
} -returnCodes error -result {2 of 4 arc runs failed:
brk_c2a_x1/typ/b1: ngspice did not start: ngspice is not on PATH
brk_c2r_x1/typ/arc8: point 2 2: the search did not close: brk_open 2 2 -3e-09 -2.9e-09 30}

test stage-4.6 {a delay log cut short fails its run} -body {
    set results [results]
    dict set results brk_c2a_x1/typ/b0 [list ok [with_line [case stage_c2a_fall_b0.log] brk_end] 1.5]
    brenk::stage::collect [plan] $results
} -returnCodes error -result {1 of 4 arc runs failed:
brk_c2a_x1/typ/b0: log has no brk_end line}

test stage-4.7 {a constraint measured twice fails} -body {
    set plan [plan]
    dict set plan brk_c2r_x1/typ/arc8 {brk_c2r_x1 typ_1p20V_25C {recovery rn rise a fall}}
    set results [results]
    dict set results brk_c2r_x1/typ/arc8 [list ok [case constraint_recovery.log] 4.0]
    brenk::stage::collect $plan $results
} -returnCodes error -result {brk_c2r_x1: constraint recovery rn rise a fall is measured 2 times}

test stage-4.8 {a run without a result fails} -body {
    brenk::stage::collect [plan] [dict remove [results] brk_c2r_x1/typ/arc8]
} -returnCodes error -match glob -result {*brk_c2r_x1/typ/arc8*}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

proc written {cell corners} {
    lassign [brenk::stage::collect [plan] [results]] tables
    set tables [dict get $tables $cell]
    dict set tables slow_1p08V_125C [dict get $tables typ_1p20V_25C]
    set path [file join $::scratch $cell.arcs.tcl]
    brenk::stage::write_tables $cell $tables $corners $path "tclsh char/char.tcl -cells {$cell}"
    case $path
}

test stage-5.1 {the table file holds a header, then timing and constraints per corner} -body {
    set lines [split [written brk_c2a_x1 typ_1p20V_25C] \n]
    lassign [lindex $lines 2 1] entry
    list [lindex $lines 0] [llength $lines] [lmap line [lrange $lines 2 3] {lindex $line 0}] \
        [dict keys $entry] [dict get $entry sides] [lindex [dict get $entry delay] 0 0] \
        [lindex $lines 3 1] [lindex $lines end]
} -result {{# Generated by char/char.tcl: tclsh char/char.tcl -cells {brk_c2a_x1}} 5 {timing_typ_1p20V_25C constraints_typ_1p20V_25C} {pin edge output output_edge sides delay transition} 2 0.106488 {} {}}

test stage-5.2 {corners follow the order given and constraints keep their tables} -body {
    set lines [lrange [split [written brk_c2r_x1 {slow_1p08V_125C typ_1p20V_25C}] \n] 2 end-1]
    set limits [lindex $lines 1 1]
    list [lmap line $lines {lindex $line 0}] [lindex $lines 0 1] [llength $limits] \
        [dict remove [lindex $limits 1] values] [lindex [dict get [lindex $limits 1] values] 0 0]
} -result {{timing_slow_1p08V_125C constraints_slow_1p08V_125C timing_typ_1p20V_25C constraints_typ_1p20V_25C} {} 2 {constraint removal pin rn edge rise related a related_edge fall} -0.11875}

test stage-5.3 {the Liberty writer takes the written tables} -body {
    set data {}
    foreach line [split [written brk_c2a_x1 typ_1p20V_25C] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set data [dict merge $data $line]
    }
    set cell [dict create name brk_c2a_x1 area 29 pincap {a 0.002 b 0.002} \
        function {kind celem inputs {a b} plus b reset {} set {} output q} \
        timing [dict get $data timing_typ_1p20V_25C]]
    regexp -inline {timing_type +: \w+} \
        [brenk::liberty::library [brenk::table::corner typ] [list $cell]]
} -result {{timing_type  : combinational_fall}}

test stage-5.4 {a corner without tables fails} -body {
    written brk_c2a_x1 {typ_1p20V_25C fast_1p32V_m40C}
} -returnCodes error -match glob -result {*fast_1p32V_m40C*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test stage-6.1 {no cells fails} -body {
    list [refused {stage}] [refused {stage -cells {}}]
} -result {{-cells names no cell} {-cells names no cell}}

test stage-6.2 {a job count that is not one or more fails} -body {
    lmap jobs {two 0 -1 1.5 {}} {refused {stage -cells nocell -jobs $jobs}}
} -result {{-jobs "two" is not a count of one or more} {-jobs "0" is not a count of one or more} {-jobs "-1" is not a count of one or more} {-jobs "1.5" is not a count of one or more} {-jobs "" is not a count of one or more}}

# The options pass, so the run stops at the recipe of the unknown cell
test stage-6.3 {one job is taken} -body {
    stage -cells nocell -jobs 1
} -returnCodes error -match glob -result {recipe */build/cells/nocell/nocell.recipe cannot be read}

test stage-6.4 {a corner given twice fails} -body {
    stage -cells nocell -corners {typ typ_1p20V_25C}
} -returnCodes error -result {corner typ_1p20V_25C is given twice}

test stage-6.5 {an unknown option or one without its value fails} -body {
    list [refused {stage -cells nocell -speed 2}] [refused {stage -cells nocell -jobs}]
} -result {{unknown option -speed (known: -cells -corners -extracted -out -run -jobs)} {options come in pairs: -cells -corners -extracted -out -run -jobs}}

test stage-6.6 {no corners fails} -body {
    stage -cells nocell -corners {}
} -returnCodes error -result {-corners names no corner}

test stage-6.7 {refused options leave the run folder as it was} -setup {
    set run [file join $scratch main run]
    file mkdir $run
    close [open [file join $run kept] w]
} -body {
    catch {stage -cells nocell -jobs 0}
    catch {stage -cells nocell -corners {typ typ}}
    file exists [file join $run kept]
} -result 1

# ----------------------------------------------------------------------------
# Constraint deck
# ----------------------------------------------------------------------------

test stage-7.1 {a recovery deck moves the reset and the data input and holds the rest} -body {
    set deck [split [constraint_deck $recovery] \n]
    list [lindex $deck 0] [lsearch -all -inline -regexp $deck {^V(a|b|rn) }] \
        [lsearch -all -inline -regexp $deck {brk_grid|let at = centre \+ |meas tran there}]
} -result {{* brk_c2r_x1 recovery of rn rise against a fall, typ_1p20V_25C} {{Va a 0 pulse(1.2 1.2 1n 1n 1n 1 2)} {Vb b 0 1.2} {Vrn rn 0 pulse(0 0 1n 1n 1n 1 2)}} {{echo "brk_grid 4 4"} {      let at = centre + 1 * x - rampr / 2} {      meas tran there find v(q) at=$late}}}

test stage-7.2 {a removal deck moves the data edge the other way and watches the peak} -body {
    set deck [split [constraint_deck [dict replace $recovery constraint removal]] \n]
    lsearch -all -inline -regexp $deck {let at = centre \+ |meas tran (there|peak)}
} -result {{      let at = centre + -1 * x - rampr / 2} {      meas tran peak max v(q) from=0 to=$&tstop}}

test stage-7.3 {an unknown constraint or edge fails} -body {
    lmap {key value} {constraint setup edge up related_edge high output_edge {}} {
        refused {constraint_deck [dict replace $recovery $key $value]}
    }
} -result {{constraint is recovery or removal, not "setup"} {edges are rise or fall, not "up"} {edges are rise or fall, not "high"} {edges are rise or fall, not ""}}

test stage-7.4 {a pin constrained against itself fails} -body {
    constraint_deck [dict replace $recovery related rn]
} -returnCodes error -result {pin rn is both constrained and related}

test stage-7.5 {start levels without the constrained or the related pin fail} -body {
    list [refused {constraint_deck [dict replace $recovery start {a 1 b 1}]}] \
        [refused {constraint_deck [dict replace $recovery start {b 1 rn 0}]}]
} -result {{start levels lack rn} {start levels lack a}}

test stage-7.6 {each moving pin must start at the level its edge leaves} -body {
    list [refused {constraint_deck [dict replace $recovery start {a 1 b 1 rn 1}]}] \
        [refused {constraint_deck [dict replace $recovery start {a 0 b 1 rn 0}]}] \
        [refused {constraint_deck [dict replace $recovery related_edge rise]}] \
        [catch {constraint_deck [dict replace $recovery related_edge rise start {a 0 b 1 rn 0}]}]
} -result {{pin rn must start at 0} {pin a must start at 1} {pin a must start at 0} 0}

test stage-7.7 {an arc without its output and a start naming no port fail} -body {
    list [refused {constraint_deck [dict remove $recovery output]}] \
        [refused {constraint_deck [dict replace $recovery start {a 1 b 1 rn 0 c 1}]}]
} -result {{constraint arc has no output} {brk_c2r_x1 has no port c}}

test stage-7.8 {a held input at a level other than 0 or 1 fails} -body {
    constraint_deck [dict replace $recovery start {a 1 b 2 rn 0}]
} -returnCodes error -match glob -result {*b*}

# ----------------------------------------------------------------------------
# Constraint logs
# ----------------------------------------------------------------------------

test stage-8.1 {a recovery log gives a 4 by 4 table in ns} -body {
    set table [constraint_table [case constraint_recovery.log]]
    list [llength $table] [lsort -unique [lmap row $table {llength $row}]] [lindex $table 0] \
        [lindex $table 3 3]
} -result {4 4 {0.153125 0.436719 0.940625 1.79375} 1.50234}

test stage-8.2 {a removal log keeps its negative limits} -body {
    lindex [constraint_table [case constraint_removal.log]] 1
} -result {-0.260156 -0.402344 -0.539844 -0.689844}

test stage-8.3 {a search that did not close fails} -body {
    constraint_table [string map {"brk_point 2 1 -4.9375E-10 10" "brk_open 2 1 -3e-09 -2.9e-09 30"} \
        [case constraint_removal.log]]
} -returnCodes error -result {point 2 1: the search did not close: brk_open 2 1 -3e-09 -2.9e-09 30}

test stage-8.4 {a missing point fails} -body {
    constraint_table [with_line [case constraint_recovery.log] "brk_point 3 3 *"]
} -returnCodes error -result {point 3 3 is missing}

test stage-8.5 {a repeated point fails} -body {
    constraint_table [string map {"brk_point 1 3 " "brk_point 1 2 "} [case constraint_recovery.log]]
} -returnCodes error -match glob -result {line * repeats point 1 2}

test stage-8.6 {a point before its row's nominal delay fails} -body {
    constraint_table [with_line [case constraint_recovery.log] "brk_nominal 2 *"]
} -returnCodes error -match glob -result {line * comes before its row's nominal delay}

test stage-8.7 {a nominal delay must be above zero} -body {
    lmap value {0 -1e-12 1e-15} {
        set text [string map [list "brk_nominal 1 3.42452E-10" "brk_nominal 1 $value"] \
            [case constraint_recovery.log]]
        if {[catch {constraint_table $text} message]} {
            set message
        } else {
            string cat taken
        }
    }
} -result {{line 32 gives a nominal delay that is not positive: brk_nominal 1 0} {line 32 gives a nominal delay that is not positive: brk_nominal 1 -1e-12} taken}

test stage-8.8 {a repeated nominal delay fails} -body {
    constraint_table [string map {"brk_nominal 2 " "brk_nominal 1 "} [case constraint_recovery.log]]
} -returnCodes error -match glob -result {line * repeats a nominal delay}

test stage-8.9 {a repeated grid, one of another size or none fails} -body {
    set text [case constraint_recovery.log]
    list [refused {constraint_table "brk_grid 4 4\n$text"}] \
        [refused {constraint_table [string map {"brk_grid 4 4" "brk_grid 4 5"} $text]}] \
        [refused {constraint_table [string map {"brk_grid 4 4" "brk_grid 3 3"} $text]}] \
        [refused {constraint_table [with_line $text brk_grid*]}] \
        [refused {constraint_table "brk_try 0 0 1e-10 1\nbrk_end\n"}]
} -result {{line 4 repeats the grid} {line 3 gives a grid other than 4x4: brk_grid 4 5} {line 3 gives a grid other than 4x4: brk_grid 3 3} {line 4 is not a nominal delay line: brk_nominal 0 1.91446E-10} {line 1 is not a try line: brk_try 0 0 1e-10 1}}

test stage-8.10 {a point just outside the grid fails} -body {
    set text [case constraint_recovery.log]
    lmap {old new} {
        "brk_point 3 3 " "brk_point 4 3 "
        "brk_point 3 3 " "brk_point 3 4 "
        "brk_point 3 3 " "brk_point 3 -1 "
        "brk_point 3 3 " "brk_point 03 3 "
        "brk_nominal 3 " "brk_nominal 4 "
    } {
        refused {constraint_table [string map [list $old $new] $text]}
    }
} -result {{line 46 is not a point line: brk_point 4 3 1.50234E-09 13} {line 46 is not a point line: brk_point 3 4 1.50234E-09 13} {line 46 is not a point line: brk_point 3 -1 1.50234E-09 13} {line 46 is not a point line: brk_point 03 3 1.50234E-09 13} {line 42 is not a nominal delay line: brk_nominal 4 6.16258E-10}}

test stage-8.11 {garbled point and try lines fail} -body {
    set text [case constraint_recovery.log]
    lmap {old new} {
        "brk_point 0 1 4.36719E-10 11" "brk_point 0 1 nan 11"
        "brk_point 0 1 4.36719E-10 11" "brk_point 0 1 4.36719E-10 11x"
        "brk_point 0 1 4.36719E-10 11" "brk_point 0 1 4.36719E-10"
        "brk_try 0 0 5E-11 0"          "brk_try 0 0 5E-11 2"
        "brk_try 0 0 5E-11 0"          "brk_try 0 0 inf 0"
        "brk_try 0 0 5E-11 0"          "brk_try 0 0 5E-11"
    } {
        refused {constraint_table [string map [list $old $new] $text]}
    }
} -result {{line 29 is not a point line: brk_point 0 1 nan 11} {line 29 is not a point line: brk_point 0 1 4.36719E-10 11x} {line 29 is not a point line: brk_point 0 1 4.36719E-10} {line 7 is not a try line: brk_try 0 0 5E-11 2} {line 7 is not a try line: brk_try 0 0 inf 0} {line 7 is not a try line: brk_try 0 0 5E-11}}

test stage-8.12 {a try line outside the grid fails} -body {
    constraint_table [string map {"brk_try 0 0 5E-11 0" "brk_try 4 x 5E-11 0"} \
        [case constraint_recovery.log]]
} -returnCodes error -match glob -result {line 7 *}

test stage-8.13 {an ngspice error, an unknown line, a missing or an early end fails} -body {
    set text [case constraint_recovery.log]
    list [refused {constraint_table [string map {"brk_nominal 2 " "Error: measure nominal failed\nbrk_nominal 2 "} $text]}] \
        [refused {constraint_table [string map {"brk_try 0 0 5E-11 0" "brk_tries 0 0 5E-11 0"} $text]}] \
        [refused {constraint_table [with_line $text brk_end]}] \
        [refused {constraint_table [string map {"brk_nominal 3 " "brk_end\nbrk_nominal 3 "} $text]}] \
        [refused {constraint_table ""}]
} -result {{ngspice, line 37: Error: measure nominal failed} {line 7 is not understood: brk_tries 0 0 5E-11 0} {log has no brk_end line} {line 43 follows brk_end: brk_nominal 3 6.16258E-10} {log has no brk_end line}}

# ----------------------------------------------------------------------------
# Side moves of the delay deck, 0.5 ns apart from 0.1 ns
# ----------------------------------------------------------------------------

test stage-9.1 {two side moves follow the side dict, and edge and hold window move on} -body {
    stimulus {c 0 b 1}
} -result {{Va a 0 pulse(0 1.2 1.5e-09 3.1e-11 3.1e-11 1 2)} {Vb b 0 pulse(0 1.2 6e-10 3.1e-11 3.1e-11 1 2)} {Vc c 0 pulse(1.2 0 1e-10 3.1e-11 3.1e-11 1 2)} {    alter @va[pulse] = [ 0 1.2 1.5e-09 $&ramp $&ramp 1 2 ]} {    meas tran hold max v(q) from=1.1e-09 to=1.5e-09}}

test stage-9.2 {the other side order swaps the move times} -body {
    lrange [stimulus {b 1 c 0}] 1 2
} -result {{Vb b 0 pulse(0 1.2 1e-10 3.1e-11 3.1e-11 1 2)} {Vc c 0 pulse(1.2 0 6e-10 3.1e-11 3.1e-11 1 2)}}

test stage-9.3 {a side input that keeps its level takes no slot} -body {
    stimulus {c 1 b 1}
} -result {{Va a 0 pulse(0 1.2 1e-09 3.1e-11 3.1e-11 1 2)} {Vb b 0 pulse(0 1.2 1e-10 3.1e-11 3.1e-11 1 2)} {Vc c 0 1.2} {    alter @va[pulse] = [ 0 1.2 1e-09 $&ramp $&ramp 1 2 ]} {    meas tran hold max v(q) from=6e-10 to=1e-09}}

test stage-9.4 {with no side move the output is held from the start} -body {
    lrange [stimulus {}] 3 4
} -result {{    alter @va[pulse] = [ 0 1.2 1e-09 $&ramp $&ramp 1 2 ]} {    meas tran hold max v(q) from=0 to=1e-09}}

# ----------------------------------------------------------------------------
# Process limit, through a stand-in ngspice first on PATH
# ----------------------------------------------------------------------------

# The stand-in reports how many stand-ins were running 0.1 s after it began
proc stand_in {} {
    set folder [file join $::scratch stand_in]
    set running [file join $folder running]
    file mkdir [file join $folder bin] $running
    set program [file join $folder bin ngspice]
    set channel [open $program w]
    puts $channel "#!/bin/sh"
    puts $channel "touch $running/\$\$"
    puts $channel "sleep 0.1"
    puts $channel "echo \"brk_running \$(ls $running | wc -l)\""
    puts $channel "sleep 0.2"
    puts $channel "rm -f $running/\$\$"
    close $channel
    file attributes $program -permissions 0755
    set jobs {}
    foreach name {first second third} {
        set deck [file join $folder $name.cir]
        close [open $deck w]
        lappend jobs $name $deck
    }
    return [list [file join $folder bin] $jobs]
}

proc most_at_once {limit} {
    lassign [stand_in] bin jobs
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    try {
        set results [brenk::char::run_decks $jobs $limit]
    } finally {
        set ::env(PATH) $saved
    }
    set counts [lmap {name result} $results {
        lassign $result status log
        if {$status ne "ok"} {
            error "$name: $log"
        }
        lindex $log 1
    }]
    list [dict keys $results] [tcl::mathfunc::max {*}$counts]
}

test stage-10.1 {a limit of one runs the decks one after another} -body {
    most_at_once 1
} -result {{first second third} 1}

test stage-10.2 {a limit of two runs no more than two at once} -body {
    most_at_once 2
} -result {{first second third} 2}

test stage-10.3 {a limit of zero runs every deck at once} -body {
    most_at_once 0
} -result {{first second third} 3}

test stage-10.4 {a limit that is not a count fails} -body {
    lmap limit {two -1 1.5 {}} {refused {brenk::char::run_decks {} $limit}}
} -result {{the process limit "two" is not a count} {the process limit "-1" is not a count} {the process limit "1.5" is not a count} {the process limit "" is not a count}}

# ----------------------------------------------------------------------------

# Scratch files stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
