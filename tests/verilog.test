# ============================================================================
# verilog.test   Tests of the behavioural Verilog writer
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk verilog.tcl]
source [file join $root tests celem_walk.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_verilog_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set walks 0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc celem {name inputs {plus {}} {reset {}} {set {}}} {
    dict create name $name function [dict create \
        kind celem inputs $inputs plus $plus reset $reset set $set output q]
}

# The cells that the testbench instantiates
proc bench_cells {} {
    list \
        [celem brk_c2_x1 {a b}] \
        [celem brk_c2a_x1 {a b} b] \
        [celem brk_c2r_x1 {a b} {} rn] \
        [celem brk_c2s_x1 {a b} {} {} sn] \
        [celem brk_c3_x1 {a b c}] \
        [celem brk_c4rs_x1 {a b c d} d rn sn]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc models {folder cells} {
    file mkdir $folder
    lmap cell $cells {
        brenk::verilog::write $cell [file join $folder [dict get $cell name].v]
    }
}

# Compiles the models with the testbench and returns what the run printed
proc bench {folder cells} {
    set files [models $folder $cells]
    set program [file join $folder bench.vvp]
    exec iverilog -g2012 -o $program \
        [file join $::root tests cases verilog_celem_tb.v] {*}$files 2>@1
    exec vvp -n $program 2>@1
}

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# Text with each pair replaced, where every old text occurs exactly once
proc patched {text pairs} {
    foreach {old new} $pairs {
        if {[llength [regexp -all -inline -indices ***=$old $text]] != 1} {
            error "patch does not apply once: $old"
        }
    }
    string map $pairs $text
}

proc save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The cells that the walks cover, with the levels each is walked at
proc walk_cells {} {
    list \
        [celem brk_c2_x1 {a b}]                {0 1 x} \
        [celem brk_c2a_x1 {a b} b]             {0 1 x} \
        [celem brk_c2r_x1 {a b} {} rn]         {0 1 x} \
        [celem brk_c2s_x1 {a b} {} {} sn]      {0 1 x} \
        [celem brk_c3_x1 {a b c}]              {0 1 x} \
        [celem brk_c2rs_x1 {a b} {} rn sn]     {0 1 x} \
        [celem brk_c4rs_x1 {a b c d} d rn sn]  {0 1}
}

# Mismatches of a model text against the walk of its cell
proc walked {cell text {values {0 1 x}}} {
    set folder [file join $::scratch walk[incr ::walks]]
    file mkdir $folder
    set model [save [file join $folder [dict get $cell name].v] $text]
    walk::check $cell $model $folder $values
}

# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

test verilog-1.2 {rise and fall terms} -body {
    lmap cell [list \
            [celem brk_c2a_x1 {a b} b] \
            [celem brk_c2r_x1 {a b} {} rn] \
            [celem brk_c2s_x1 {a b} {} {} sn] \
            [celem brk_c4rs_x1 {a b c d} {c d} rn sn]] {
        lmap line [lines_of [brenk::verilog::module $cell] {^    (rise|fall) = }] {
            string trim $line
        }
    }
} -result {{{rise = a & b;} {fall = ~a;}} {{rise = rn & a & b;} {fall = ~rn | (~a & ~b);}} {{rise = ~sn | (a & b);} {fall = sn & ~a & ~b;}} {{rise = ~sn | (rn & a & b & c & d);} {fall = ~rn | (sn & ~a & ~b);}}}

test verilog-1.3 {ports in the order given, with no supplies} -body {
    lines_of [brenk::verilog::module [celem brk_hs_x1 {rin aout} {} rn]] {^(module|  input|  output)}
} -result {{module brk_hs_x1 (rin, aout, rn, q);} {  input  rin, aout, rn;} {  output q;}}

test verilog-1.4 {timing goes before endmodule and compiles} -body {
    set timing "  specify\n    (a => q) = (0.1, 0.1);\n    (b => q) = (0.1, 0.1);\n  endspecify"
    set path [file join $scratch timed.v]
    brenk::verilog::write [celem brk_c2_x1 {a b}] $path $timing
    exec iverilog -g2012 -o [file join $scratch timed.vvp] $path 2>@1
    lrange [split [slurp $path] \n] end-9 end-5
} -result {{} {  specify} {    (a => q) = (0.1, 0.1);} {    (b => q) = (0.1, 0.1);} {  endspecify}}

# ----------------------------------------------------------------------------
# Refused cells
# ----------------------------------------------------------------------------

test verilog-2.1 {Verilog words and model nets as port names} -body {
    lmap inputs {{a do} {reg b} {a rise} {fall b}} {
        catch {brenk::verilog::module [celem brk_c2_x1 $inputs]} message
        set message
    }
} -result {{brenk: brk_c2_x1: port name "do" is a Verilog word or model net} {brenk: brk_c2_x1: port name "reg" is a Verilog word or model net} {brenk: brk_c2_x1: port name "rise" is a Verilog word or model net} {brenk: brk_c2_x1: port name "fall" is a Verilog word or model net}}

test verilog-2.2 {Verilog word as cell name} -body {
    brenk::verilog::module [celem module {a b}]
} -returnCodes error -result {brenk: cell name "module" is a Verilog reserved word}

test verilog-2.3 {refusals shared with the Liberty writer} -body {
    set faults {}
    foreach {cell pattern} [list \
            {name brk_c2_x1} {brenk: *has no key function} \
            [dict replace [celem brk_c2_x1 {a b}] function {kind mutex inputs {a b} output q}] {brenk: *unknown cell kind "mutex"} \
            [celem brk_c1_x1 a] {brenk: *takes 2 to 4 inputs, not 1} \
            [celem brk_c5_x1 {a b c d e}] {brenk: *takes 2 to 4 inputs, not 5} \
            [celem brk_c2a_x1 {a b} {a b}] {brenk: *plus list must leave at least one input out}] {
        if {![catch {brenk::verilog::module $cell} message] || ![string match $pattern $message]} {
            lappend faults "$cell: $message"
        }
    }
    return $faults
} -result {}

test verilog-2.4 {refused cell leaves no file} -body {
    set path [file join $scratch brk_c1_x1.v]
    list [catch {brenk::verilog::write [celem brk_c1_x1 a] $path}] \
        [file exists $path] [file exists $path.tmp]
} -result {1 0 0}

# ----------------------------------------------------------------------------
# Simulation and synthesis readers
# ----------------------------------------------------------------------------

test verilog-3.1 {testbench walks every model through its states} -body {
    set said [bench [file join $scratch bench] [bench_cells]]
    list [lines_of $said ^FAIL] [lines_of $said ^verilog_celem_tb:]
} -result {{} {{verilog_celem_tb: 26 checks, 0 errors}}}

test verilog-3.2 {testbench catches swapped inputs of brk_c2a_x1} -body {
    set cells [lreplace [bench_cells] 1 1 [celem brk_c2a_x1 {a b} a]]
    set said [bench [file join $scratch swapped] $cells]
    list [expr {[llength [lines_of $said ^FAIL]] > 0}] \
        [regexp {verilog_celem_tb: 26 checks, [1-9][0-9]* errors} $said]
} -result {1 1}

test verilog-3.3 {Yosys reads every model and finds no loop} -body {
    set folder [file join $scratch yosys]
    set said {}
    foreach path [models $folder [bench_cells]] {
        set top [file rootname [file tail $path]]
        append said [exec yosys -q -p "read_verilog $path; hierarchy -top $top; proc; check -assert" 2>@1]
    }
    lsearch -all -inline -not [split [string trim $said] \n] {Warning: Latch inferred for signal*}
} -result {}

# ----------------------------------------------------------------------------
# Next-state rule and walk
# ----------------------------------------------------------------------------

test verilog-4.1 {rule for known levels, with plus input, reset and set} -body {
    set rows {}
    foreach {cell vectors} [list \
            [celem brk_c2_x1 {a b}]             {00 01 10 11} \
            [celem brk_c2a_x1 {a b} b]          {00 01 10 11} \
            [celem brk_c2rs_x1 {a b} {} rn sn]  {0111 1111 0011 0001 1101 1110 0000}] {
        foreach q {0 1} {
            lappend rows [lmap vector $vectors {walk::next $cell $vector $q}]
        }
    }
    return $rows
} -result {{0 0 0 1} {0 1 1 1} {0 0 0 1} {0 0 1 1} {0 1 0 0 0 1 x} {1 1 0 0 0 1 x}}

# The model states that an x on its rise or fall term makes q x even where q
# would hold. That is more pessimistic than giving x only where the outcome
# depends on the x, and these are the points where the two differ.
test verilog-4.2 {documented x rule against the exact one for brk_c2_x1} -body {
    set cell [celem brk_c2_x1 {a b}]
    set differ {}
    foreach vector [walk::vectors 2 {0 1 x}] {
        foreach q {0 1 x} {
            set documented [walk::next $cell $vector $q documented]
            set exact [walk::next $cell $vector $q exact]
            if {$documented ne $exact} {
                lappend differ [list $vector $q $documented $exact]
            }
        }
    }
    return $differ
} -result {{0x 0 x 0} {1x 1 x 1} {x0 0 x 0} {x1 1 x 1}}

test verilog-4.3 {walk of brk_c2_x1 takes every vector to every other in every state} -body {
    set cell [celem brk_c2_x1 {a b}]
    set steps [walk::walk $cell]
    set node {xx x}
    set taken {}
    foreach step $steps {
        lassign $step vector q
        if {$q ne [walk::next $cell $vector [lindex $node 1]]} {
            error "step $step does not follow from $node"
        }
        dict set taken [lindex $node 0] [lindex $node 1] $vector 1
        set node $step
    }
    set full {}
    dict for {vector states} $taken {
        dict for {q targets} $states {
            if {[dict size $targets] == 8} {
                lappend full $vector$q
            }
        }
    }
    lsort $full
} -result {000 010 011 01x 0xx 100 101 10x 111 1xx x0x x1x xxx}

# Without x levels only reset and set both low bring q back to x, so a cell
# without both cannot revisit the power-up state once it has left it
test verilog-4.4 {walk at known levels starts from power-up or is refused} -body {
    set steps [walk::walk [celem brk_c4rs_x1 {a b c d} d rn sn] {0 1}]
    catch {walk::walk [celem brk_c2_x1 {a b}] {0 1}} message
    list [lindex $steps 0] [lsearch -all -inline [lmap step $steps {lindex $step 0}] *x*] $message
} -result {{000000 x} {} {walk: no open edge can be reached from 00 0}}

test verilog-4.5 {walk of single changes of brk_c2_x1 takes every such change} -body {
    set cell [celem brk_c2_x1 {a b}]
    set node {xx x}
    set taken {}
    set apart {}
    foreach step [walk::walk $cell {0 1 x} one] {
        set from [split [lindex $node 0] ""]
        set to [split [lindex $step 0] ""]
        dict incr apart [llength [lsearch -all [lmap level $from wanted $to {expr {$level ne $wanted}}] 1]]
        dict set taken $node [lindex $step 0] 1
        set node $step
    }
    list $apart [dict size $taken] [tcl::mathop::+ {*}[lmap {node targets} $taken {dict size $targets}]]
} -result {{1 74} 13 52}

test verilog-4.6 {garbled vector, state, rule or change kind is refused} -body {
    set cell [celem brk_c2_x1 {a b}]
    lmap command [list \
            [list walk::next $cell 0z 0] \
            [list walk::next $cell 01 2] \
            [list walk::next $cell 011 0] \
            [list walk::next $cell 01 0 loose] \
            [list walk::walk $cell {0 1 z}] \
            [list walk::walk $cell {0 1 x} two]] {
        catch $command message
        set message
    }
} -result {{walk: vector "0z" or q "0" is not made of 0, 1 and x} {walk: vector "01" or q "2" is not made of 0, 1 and x} {walk: vector "011" does not match ports a b} {walk: unknown rule "loose"} {walk: vector "0z" or q "0" is not made of 0, 1 and x} {walk: unknown change kind "two"}}

# ----------------------------------------------------------------------------
# Testbench verdict
# ----------------------------------------------------------------------------

test verilog-5.1 {complete run gives its mismatch count} -body {
    set finish {walk_tb.v:40: $finish called at 12000 (1ps)}
    list \
        [walk::verdict "walk_tb: 12 steps, 0 mismatches\n$finish\n" 12] \
        [walk::verdict "FAIL step 3: 01 gives q 1, expected 0\nwalk_tb: 12 steps, 1 mismatches\n$finish" 12]
} -result {0 1}

test verilog-5.2 {garbled or short run output is an error} -body {
    set finish {walk_tb.v:40: $finish called at 12000 (1ps)}
    lmap said [list \
            "" \
            $finish \
            "walk_tb: 11 steps, 0 mismatches\n$finish" \
            "walk_tb: 13 steps, 0 mismatches\n$finish" \
            "walk_tb: 12 steps, 0 mismatches\nwalk_tb: 12 steps, 0 mismatches" \
            "walk_tb: 12 steps, 1 mismatches\n$finish" \
            "walk_tb: walk file incomplete\n$finish" \
            "walk_tb: 12 steps, 0 mismatches\nVCD warning" \
            "walk_tb: 12 steps, no mismatches" \
            "FAIL step 3: 01 gives q 1\nwalk_tb: 12 steps, 1 mismatches"] {
        catch {walk::verdict $said 12} message
        set message
    }
} -result {{walk: 0 summary lines, not 1} {walk: 0 summary lines, not 1} {walk: 11 steps run, walk has 12} {walk: 13 steps run, walk has 12} {walk: 2 summary lines, not 1} {walk: 0 FAIL lines for 1 mismatches} {walk: unparsed line "walk_tb: walk file incomplete"} {walk: unparsed line "VCD warning"} {walk: unparsed line "walk_tb: 12 steps, no mismatches"} {walk: unparsed line "FAIL step 3: 01 gives q 1"}}

# ----------------------------------------------------------------------------
# Simulated walks
# ----------------------------------------------------------------------------

test verilog-6.1 {written brk_c2_x1 follows the walk and leaves no temporary file} -body {
    set cell [celem brk_c2_x1 {a b}]
    file mkdir [file join $scratch written]
    set path [brenk::verilog::write $cell [file join $scratch written brk_c2_x1.v]]
    list [walk::check $cell $path [file join $scratch written]] [file exists $path.tmp]
} -result {0 0}

test verilog-6.2 {committed brk_c2_x1 follows the walk} -body {
    walk::check [celem brk_c2_x1 {a b}] [file join $root verilog brk_c2_x1.v] \
        [file join $scratch committed]
} -result 0

test verilog-6.3 {written brk_c2a_x1 follows the walk} -body {
    set cell [celem brk_c2a_x1 {a b} b]
    walked $cell [brenk::verilog::module $cell]
} -result 0

test verilog-6.4 {written brk_c2r_x1 follows the walk} -body {
    set cell [celem brk_c2r_x1 {a b} {} rn]
    walked $cell [brenk::verilog::module $cell]
} -result 0

test verilog-6.5 {written brk_c2s_x1 follows the walk} -body {
    set cell [celem brk_c2s_x1 {a b} {} {} sn]
    walked $cell [brenk::verilog::module $cell]
} -result 0

test verilog-6.6 {written brk_c3_x1 follows the walk} -body {
    set cell [celem brk_c3_x1 {a b c}]
    walked $cell [brenk::verilog::module $cell]
} -result 0

test verilog-6.7 {written model with reset and set follows the walk} -body {
    set cell [celem brk_c2rs_x1 {a b} {} rn sn]
    walked $cell [brenk::verilog::module $cell]
} -result 0

# Six ports at three levels would need about a million steps, so this cell
# is walked at 0 and 1 only. Verilog-6.7 covers x against reset and set, and
# verilog-6.9 walks this cell at x one change at a time.
test verilog-6.8 {written brk_c4rs_x1 follows the walk at known levels} -body {
    set cell [celem brk_c4rs_x1 {a b c d} d rn sn]
    walked $cell [brenk::verilog::module $cell] {0 1}
} -result 0

# One change a step is few enough for every cell to be walked at x as well
test verilog-6.9 {written models follow every walk of single changes} -body {
    lmap {cell values} [walk_cells] {
        walk::check $cell [brenk::verilog::write $cell [file join $scratch [dict get $cell name].v]] \
            [file join $scratch single_[dict get $cell name]] {0 1 x} one
    }
} -result {0 0 0 0 0 0 0}

test verilog-6.10 {every model forms its terms inside the always block} -body {
    lmap {cell values} [walk_cells] {
        regexp {\n  always @\* begin\n    rise = [^;\n]+;\n    fall = [^;\n]+;\n} \
            [brenk::verilog::module $cell]
    }
} -result {1 1 1 1 1 1 1}

# Deliberate test bugs in copies of the written text
test verilog-6.11 {model with rise and fall swapped fails the walk} -body {
    set cell [celem brk_c2_x1 {a b}]
    expr {[walked $cell [patched [brenk::verilog::module $cell] {
        {rise = a & b;}   {rise = ~a & ~b;}
        {fall = ~a & ~b;} {fall = a & b;}
    }]] > 0}
} -result 1

test verilog-6.12 {model without hold fails the walk} -body {
    set cell [celem brk_c2_x1 {a b}]
    expr {[walked $cell [patched [brenk::verilog::module $cell] {
        "else if (rise !== 1'b0 || fall !== 1'b0)" "else"
    }]] > 0}
} -result 1

test verilog-6.13 {model that holds on an unknown term fails the walk} -body {
    set cell [celem brk_c2_x1 {a b}]
    expr {[walked $cell [patched [brenk::verilog::module $cell] {
        "    else if (rise !== 1'b0 || fall !== 1'b0)\n      q = 1'bx;\n" ""
    }]] > 0}
} -result 1

test verilog-6.14 {model that resets with reset and set both low fails the walk} -body {
    set cell [celem brk_c2rs_x1 {a b} {} rn sn]
    expr {[walked $cell [patched [brenk::verilog::module $cell] {
        "if ((~rn & ~sn) !== 1'b0)\n      q = 1'bx;" "if ((~rn & ~sn) !== 1'b0)\n      q = 1'b0;"
    }]] > 0}
} -result 1

test verilog-6.15 {missing model file fails} -body {
    walk::check [celem brk_c2_x1 {a b}] [file join $scratch absent brk_c2_x1.v] \
        [file join $scratch absent]
} -returnCodes error -match glob -result {walk: iverilog: *absent/brk_c2_x1.v: No such file*}

test verilog-6.16 {run that stops before its summary fails} -body {
    set cell [celem brk_c2_x1 {a b}]
    set folder [file join $scratch early]
    set steps [walk::walk $cell]
    set testbench [walk::bench $cell $steps $folder]
    save $testbench [patched [slurp $testbench] {
        "      #1;\n" "      #1;\n      if (step == 20) $finish;\n"
    }]
    set model [brenk::verilog::write $cell [file join $folder brk_c2_x1.v]]
    walk::verdict [walk::simulate $testbench $model] [llength $steps]
} -returnCodes error -result {walk: 0 summary lines, not 1}

test verilog-6.17 {missing walk file fails} -body {
    set cell [celem brk_c2_x1 {a b}]
    set folder [file join $scratch unread]
    set steps [walk::walk $cell]
    set testbench [walk::bench $cell $steps $folder]
    file delete [file join $folder walk.mem]
    set model [brenk::verilog::write $cell [file join $folder brk_c2_x1.v]]
    walk::verdict [walk::simulate $testbench $model] [llength $steps]
} -returnCodes error -match glob -result {walk: unparsed line "ERROR: *walk.mem for reading."}

# ----------------------------------------------------------------------------
# Models from a statetable
# ----------------------------------------------------------------------------

proc mutex {} {
    dict create name brk_mutex2_x1 function [dict create kind table inputs {r1 r2} \
        nodes {IG1 IG2} outputs {g1 IG1 g2 IG2} rows {
            {L L : - - : L L} {H L : - - : H L} {L H : - - : L H}
            {H H : L L : H L} {H H : H L : N N} {H H : L H : N N}
            {H H : H H : X X}}]
}

# The summary line of the mutex testbench run on a model text
proc mutex_bench {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set model [save [file join $folder brk_mutex2_x1.v] $text]
    set program [file join $folder bench.vvp]
    exec iverilog -g2012 -o $program \
        [file join $::root tests cases verilog_mutex_tb.v] $model 2>@1
    set said [exec vvp -n $program 2>@1]
    set summary [lines_of $said {^checks \d+ errors \d+ both \d+$}]
    if {[llength $summary] != 1} {
        error "mutex bench: [llength $summary] summary lines, not 1"
    }
    return [lindex $summary 0]
}

test verilog-7.1 {the table model grants, waits, hands over and gives a tie to r1} -body {
    mutex_bench written [brenk::verilog::module [mutex]]
} -result {checks 22 errors 0 both 0}

test verilog-7.2 {the committed model passes the same testbench} -body {
    mutex_bench committed [slurp [file join $root verilog brk_mutex2_x1.v]]
} -result {checks 22 errors 0 both 0}

test verilog-7.3 {a model that gives a tie to r2 fails the ties} -body {
    set text [patched [brenk::verilog::module [mutex]] {
        "IG1 === 1'b0 && IG2 === 1'b0) begin\n      IG1 = 1'b1;\n      IG2 = 1'b0;"
        "IG1 === 1'b0 && IG2 === 1'b0) begin\n      IG1 = 1'b0;\n      IG2 = 1'b1;"
    }]
    mutex_bench tie_to_r2 $text
} -result {checks 22 errors 4 both 0}

test verilog-7.4 {a model without the tie row holds both grants unknown and fails} -body {
    set rows [lsearch -all -inline -not -exact [dict get [mutex] function rows] {H H : L L : H L}]
    set cell [mutex]
    dict set cell function rows $rows
    mutex_bench no_tie_row [brenk::verilog::module $cell]
} -result {checks 22 errors 4 both 0}

test verilog-7.5 {a model that does not hold the waiting request fails} -body {
    set text [patched [brenk::verilog::module [mutex]] {
        "IG1 === 1'b1 && IG2 === 1'b0) begin\n"
        "IG1 === 1'b1 && IG2 === 1'b0) begin\n      IG1 = 1'b1;\n      IG2 = 1'b1;\n"
    }]
    mutex_bench no_wait $text
} -match regexp -result {^checks 22 errors [1-9]\d* both [1-9]\d*$}

# The tie row reads the grants' own state, so Yosys infers a latch for
# each node and its check finds a loop through them, which the C-element
# models do not have
test verilog-7.6 {Yosys reads the table model and infers a latch for each node} -body {
    set path [save [file join $scratch yosys_mutex.v] [brenk::verilog::module [mutex]]]
    set said [exec yosys -q -p "read_verilog $path; hierarchy -top brk_mutex2_x1; proc" 2>@1]
    lmap line [split [string trim $said] \n] {
        regexp -inline {Latch inferred for signal `[^']*'} $line
    }
} -result {{{Latch inferred for signal `\brk_mutex2_x1.\IG1'}} {{Latch inferred for signal `\brk_mutex2_x1.\IG2'}}}

test verilog-7.7 {a table model names Verilog words as refused} -body {
    set cell [mutex]
    dict set cell function inputs {r1 wire}
    brenk::verilog::module $cell
} -returnCodes error -result {brenk: brk_mutex2_x1: port or node name "wire" is a Verilog word}

# ----------------------------------------------------------------------------
# Path delays
# ----------------------------------------------------------------------------

# A square table counting up from BASE, 0.1 a row and 0.01 a column, so
# that point 1 1 holds BASE + 0.11
proc ramp {size base} {
    set table {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set column 0} {$column < $size} {incr column} {
            lappend values [format %.6g [expr {$base + 0.1 * $row + 0.01 * $column}]]
        }
        lappend table $values
    }
    return $table
}

proc arc {pin edge output outputEdge base} {
    dict create pin $pin edge $edge output $output output_edge $outputEdge \
        delay [ramp 7 $base] transition [ramp 7 0.05]
}

proc limit {constraint pin edge related relatedEdge base} {
    dict create constraint $constraint pin $pin edge $edge related $related \
        related_edge $relatedEdge values [ramp 4 $base]
}

set pathTiming [list [arc a rise q rise 0.2] [arc a fall q fall 0.3] [arc rn fall q fall 0.4]]
set pathLimits [list [limit recovery rn rise a fall 0.15] [limit removal rn rise a fall -0.1]]

proc specify_lines {args} {
    split [brenk::verilog::specify {*}$args] \n
}

test verilog-8.1 {a path with both output edges gives both delays, in either entry order} -body {
    set timing [list [arc a rise q fall 0.2] [arc a fall q rise 0.3]]
    list [lindex [specify_lines $timing typ_1p20V_25C] 3] \
        [lindex [specify_lines [lreverse $timing] typ_1p20V_25C] 3]
} -result {{    (a => q) = (0.41, 0.31);} {    (a => q) = (0.41, 0.31);}}

test verilog-8.2 {a path with one output edge is edge sensitive} -body {
    lmap {edge outputEdge} {fall fall rise rise fall rise rise fall} {
        lindex [specify_lines [list [arc rn $edge q $outputEdge 0.4]] typ_1p20V_25C] 3
    }
} -result {{    (negedge rn => (q : 1'b0)) = 0.51;} {    (posedge rn => (q : 1'b1)) = 0.51;} {    (negedge rn => (q : 1'b1)) = 0.51;} {    (posedge rn => (q : 1'b0)) = 0.51;}}

test verilog-8.3 {the block names its corner and grid point and holds recovery with removal} -body {
    specify_lines $pathTiming typ_1p20V_25C $pathLimits
} -result {{  // Delays in ns from the typ_1p20V_25C Liberty tables at an input slew of} {  // 0.0966 ns and a load of 0.0234 pF} {  specify} {    (a => q) = (0.31, 0.41);} {    (negedge rn => (q : 1'b0)) = 0.51;} {    // Recovery and removal at 0.0186 ns edges on both pins} {    $recrem (posedge rn, negedge a, 0.15, -0.1);} {  endspecify}}

test verilog-8.4 {the last grid point is taken and one just past it fails} -body {
    set last [lrange [specify_lines $pathTiming slow_1p08V_125C {} 6 6] 0 3]
    lappend last {*}[lmap point {{7 6} {6 7} {-1 1}} {
        catch {brenk::verilog::specify $pathTiming typ_1p20V_25C {} {*}$point} message
        set message
    }]
} -result {{  // Delays in ns from the slow_1p08V_125C Liberty tables at an input slew of} {  // 2.5074 ns and a load of 0.3 pF} {  specify} {    (a => q) = (0.86, 0.96);} {brenk: specify point 7 6 lies outside the grid} {brenk: specify point 6 7 lies outside the grid} {brenk: specify point -1 1 lies outside the grid}}

test verilog-8.5 {a recovery without its removal or a removal without its recovery fails} -body {
    lmap index {0 1} {
        catch {brenk::verilog::specify $pathTiming typ_1p20V_25C [lrange $pathLimits $index $index]} message
        set message
    }
} -result {{brenk: rn against a has no removal} {brenk: rn against a has no recovery}}

test verilog-8.6 {pairs against other edges or pins get their own checks} -body {
    set limits [concat $pathLimits [list [limit recovery rn rise b fall 0.2] \
        [limit removal rn rise b fall 0.1]]]
    lsearch -all -inline [specify_lines $pathTiming typ_1p20V_25C $limits] {*$recrem*}
} -result {{    $recrem (posedge rn, negedge a, 0.15, -0.1);} {    $recrem (posedge rn, negedge b, 0.2, 0.1);}}

test verilog-8.7 {no timing gives no block} -body {
    brenk::verilog::specify {} typ_1p20V_25C $pathLimits
} -result {}

test verilog-8.8 {two entries for one output edge of a path fail} -body {
    brenk::verilog::specify [list [arc a rise q rise 0.2] [arc a fall q rise 0.5]] typ_1p20V_25C
} -returnCodes error -match glob -result {brenk: *a*q*}

# Icarus applies the path delays only with -gspecify. Each line gives q's
# new level and the time it took after the input change at a multiple of 10
test verilog-8.9 {Icarus delays each output change by its path} -body {
    set folder [file join $scratch specify]
    file mkdir $folder
    set cell [celem brk_c2r_x1 {a b} {} rn]
    set model [brenk::verilog::write $cell [file join $folder brk_c2r_x1.v] \
        [brenk::verilog::specify $pathTiming typ_1p20V_25C $pathLimits]]
    set testbench [save [file join $folder specify_tb.v] [join {
        "`timescale 1ns/1ps"
        "module specify_tb;"
        "  reg a = 0, b = 0, rn = 1;"
        "  wire q;"
        "  brk_c2r_x1 dut (.a(a), .b(b), .rn(rn), .q(q));"
        "  always @(q) $display(\"q %b %.3f\", q, $realtime - 10 * $rtoi($realtime / 10));"
        "  initial begin"
        "    #10 b = 1;"
        "    #10 a = 1;"
        "    #10 b = 0;"
        "    #10 a = 0;"
        "    #10 a = 1; b = 1;"
        "    #10 rn = 0;"
        "    #10 $finish;"
        "  end"
        "endmodule"
    } \n]]
    set program [file join $folder specify.vvp]
    exec iverilog -g2012 -gspecify -o $program $testbench $model 2>@1
    lines_of [exec vvp -n $program 2>@1] {^q }
} -result {{q 1 0.310} {q 0 0.410} {q 1 0.310} {q 0 0.510}}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
