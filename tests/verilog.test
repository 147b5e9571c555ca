# ============================================================================
# verilog.test   Tests of the behavioural Verilog writer
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk verilog.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_verilog_test_[pid]]
file delete -force $scratch
file mkdir $scratch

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

# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

test verilog-1.1 {written model equals the expected text} -body {
    set path [file join $scratch brk_c2_x1.v]
    brenk::verilog::write [celem brk_c2_x1 {a b}] $path
    list [expr {[slurp $path] eq [slurp [file join $root tests cases verilog_brk_c2_x1.v]]}] \
        [file exists $path.tmp]
} -result {1 0}

test verilog-1.2 {rise and fall terms} -body {
    lmap cell [list \
            [celem brk_c2a_x1 {a b} b] \
            [celem brk_c2r_x1 {a b} {} rn] \
            [celem brk_c2s_x1 {a b} {} {} sn] \
            [celem brk_c4rs_x1 {a b c d} {c d} rn sn]] {
        lmap line [lines_of [brenk::verilog::module $cell] {wire +(rise|fall)}] {
            string trim $line
        }
    }
} -result {{{wire   rise = a & b;} {wire   fall = ~a;}} {{wire   rise = rn & a & b;} {wire   fall = ~rn | (~a & ~b);}} {{wire   rise = ~sn | (a & b);} {wire   fall = sn & ~a & ~b;}} {{wire   rise = ~sn | (rn & a & b & c & d);} {wire   fall = ~rn | (sn & ~a & ~b);}}}

test verilog-1.3 {ports in the order given, with no supplies} -body {
    lines_of [brenk::verilog::module [celem brk_hs_x1 {rin aout} {} rn]] {^module|input|output}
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

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
