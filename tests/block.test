# ============================================================================
# block.test   Micropipeline block: token test and latch enables
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block sim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_block_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set routed [file join $root build block routed.v]
set source [file join $root block micropipe.v]
set mutex  [file join $root verilog brk_mutex2_x1.v]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of PATH with each pair of MAP replaced once, in folder NAME. A
# pair that does not match fails, so that no case runs the clean text.
proc patched {path name map} {
    set text [contents $path]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "the patch of $name does not apply: $from"
        }
        set text [string map [list $from $to] $text]
    }
    set dir [file join $::scratch $name]
    file mkdir $dir
    set copy [file join $dir [file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel "// deliberate test bug: $name\n$text"
    close $channel
    return $copy
}

proc simulate {netlist name args} {
    ::blocksim::run $netlist [file join $::scratch $name] {*}$args
}

proc brief {result} {
    dict with result {
        list $verdict $tokens overlaps $overlaps
    }
}

# ----------------------------------------------------------------------------
# The routed block
# ----------------------------------------------------------------------------

test block-1.1 {the routed netlist passes 64 tokens of each client} -body {
    set result [simulate $routed routed]
    puts "timing: block test tokens [dict get $result tokens], ties [dict get $result ties]\
        of which [dict get $result to_g1] to g1"
    list [brief $result] [::blocksim::enough $result 64] [expr {[dict get $result ties] > 0}] \
        [dict get $result failures]
} -result {{PASS {64 64} overlaps 0} 1 1 {}}

test block-1.2 {the hand-written netlist passes as well} -body {
    brief [simulate $source source]
} -result {PASS {64 64} overlaps 0}

test block-1.3 {no cell stands on a latch enable of the routed netlist} -body {
    ::blocksim::lt_strays $routed
} -result {}

test block-1.4 {a buffer on a latch enable is found} -body {
    set copy [patched $source lt_buffer {
        {.GATE(lt3), .Q(s3[2])} {.GATE(lt3b), .Q(s3[2])}
        {sg13g2_inv_1   u_lt3  (.A(c3), .Y(lt3));}
        {sg13g2_inv_1   u_lt3  (.A(c3), .Y(lt3)); sg13g2_buf_1 u_ltb (.A(lt3), .X(lt3b));}
    }]
    ::blocksim::lt_strays $copy
} -result {{u_ltb.A on lt3}}

test block-1.5 {a netlist without the latch enables fails} -body {
    set copy [patched $source no_lt4 {lt4 le4}]
    ::blocksim::lt_strays $copy
} -returnCodes error -match glob -result {blocksim: */no_lt4/micropipe.v has no net lt4}

# ----------------------------------------------------------------------------
# Faults the testbench must catch
# ----------------------------------------------------------------------------

test block-2.1 {grants wired straight from the requests overlap} -body {
    set copy [patched $source no_mutex {
        {brk_mutex2_x1  u_mutex (.r1(r1), .r2(r2), .g1(g1), .g2(g2));}
        {stub_mutex u_mutex (.r1(r1), .r2(r2), .g1(g1), .g2(g2));}
        {endmodule}
        {endmodule

module stub_mutex (r1, r2, g1, g2);
  input r1, r2;
  output g1, g2;
  assign g1 = r1;
  assign g2 = r2;
endmodule}
    }]
    set result [simulate $copy no_mutex]
    list [dict get $result verdict] [expr {[dict get $result overlaps] > 0}]
} -result {FAIL 1}

test block-2.2 {requests not held by their acknowledge lose tokens} -body {
    set copy [patched $source no_hold {
        {sg13g2_or2_1   u_r1   (.A(req1), .B(ack1), .X(r1));}
        {sg13g2_buf_1   u_r1   (.A(req1), .X(r1));}
        {sg13g2_or2_1   u_r2   (.A(req2), .B(ack2), .X(r2));}
        {sg13g2_buf_1   u_r2   (.A(req2), .X(r2));}
    }]
    set result [simulate $copy no_hold]
    list [dict get $result verdict] [expr {[dict get $result errors] > 0}]
} -result {FAIL 1}

test block-2.3 {a latch open while its stage is full passes tokens out of order} -body {
    set copy [patched $source open_latch {
        {sg13g2_inv_1   u_lt2  (.A(c2), .Y(lt2));}
        {sg13g2_buf_1   u_lt2  (.A(c2), .X(lt2));}
    }]
    set result [simulate $copy open_latch]
    list [dict get $result verdict] [expr {[dict get $result errors] > 0}]
} -result {FAIL 1}

test block-2.4 {a mutex that holds a tie with both grants low hangs} -body {
    set model [patched $mutex hold_tie {
        "      IG1 = 1'b1;\n      IG2 = 1'b0;\n    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b1"
        "    end else if (r1 === 1'b1 && r2 === 1'b1 && IG1 === 1'b1"
    }]
    set models [lsearch -all -inline -not [glob [file join $root verilog *.v]] *brk_mutex2_x1.v]
    set result [simulate $source hold_tie -models [concat $models [list $model]]]
    list [dict get $result verdict] [lsearch -all -inline [dict get $result failures] {FAIL hung*}]
} -match glob -result {FAIL {{FAIL hung at *}}}

test block-2.5 {stage 2 without its reset gate never leaves x} -body {
    set copy [patched $source no_reset_gate {
        {sg13g2_nor2_1  u_an2  (.A(c3), .B(rst), .Y(an2));}
        {sg13g2_inv_1   u_an2  (.A(c3), .Y(an2));}
    }]
    dict get [simulate $copy no_reset_gate] verdict
} -result FAIL

test block-2.6 {63 rounds pass the testbench but fall short of 64 tokens} -body {
    set result [simulate $source rounds -defines {ROUNDS=63}]
    list [brief $result] [::blocksim::enough $result 64] [::blocksim::enough $result 63]
} -result {{PASS {63 63} overlaps 0} 0 1}

test block-2.7 {one client short of the count is not enough, in either order} -body {
    lmap tokens {{63 64} {64 63} {64 64}} {
        ::blocksim::enough [dict create verdict PASS tokens $tokens] 64
    }
} -result {0 0 1}

test block-2.8 {a failed run is not enough, whatever it carried} -body {
    ::blocksim::enough [dict create verdict FAIL tokens {64 64}] 64
} -result 0

# ----------------------------------------------------------------------------
# Runs that cannot be judged
# ----------------------------------------------------------------------------

test block-3.1 {a missing netlist fails} -body {
    simulate [file join $scratch none.v] none
} -returnCodes error -match glob -result {blocksim: no netlist at */none.v}

test block-3.2 {output without a summary line fails} -body {
    ::blocksim::summary "FAIL hung at 1.000 ns\n" 0
} -returnCodes error -result {blocksim: no summary line in the simulation output (exit status 0)}

test block-3.3 {a summary line without a verdict fails} -body {
    ::blocksim::summary "tokens 64 64 ties 13 to_g1 13 to_g2 0 overlaps 0 errors 0\n" 0
} -returnCodes error -result {blocksim: no verdict after the summary line (exit status 0)}

test block-3.4 {two summary lines fail} -body {
    set line "tokens 64 64 ties 13 to_g1 13 to_g2 0 overlaps 0 errors 0"
    ::blocksim::summary "$line\nPASS\n$line\nPASS" 0
} -returnCodes error -result {blocksim: no summary line in the simulation output (exit status 0)}

test block-3.5 {a garbled summary line fails} -body {
    ::blocksim::summary "tokens 64 sixty-four ties 13 to_g1 13 to_g2 0 overlaps 0 errors 0\nPASS" 0
} -returnCodes error -result {blocksim: no summary line in the simulation output (exit status 0)}

test block-3.6 {a simulator that exits with an error fails} -body {
    ::blocksim::summary "tokens 64 64 ties 13 to_g1 13 to_g2 0 overlaps 0 errors 0\nPASS" 1
} -returnCodes error -result {blocksim: vvp exited with status 1}

test block-3.7 {a missing kit Liberty fails} -body {
    simulate $source no_liberty -liberty [file join $scratch none.lib]
} -returnCodes error -match glob -result {blocksim: no kit Liberty at */none.lib}

test block-3.8 {a netlist that does not compile fails} -body {
    set copy [patched $source broken {{endmodule} {}}]
    simulate $copy broken
} -returnCodes error -match glob -result {blocksim: iverilog failed: *}

# ----------------------------------------------------------------------------
# Delay wrappers
# ----------------------------------------------------------------------------

test block-4.1 {a wrapped cell's output follows one unit later} -body {
    set dir [file join $scratch unit]
    file mkdir $dir
    set cells [::blocksim::delayed [list [file join $root verilog brk_c2_x1.v]] \
                   [file join $dir cells.v] $::blocksim::unit]
    set program [file join $dir unit.vvp]
    exec iverilog -g2012 -s unit_tb -o $program [file join $root tests cases block_unit_tb.v] $cells
    exec vvp -n $program
} -match glob -result {q rose 0.010 ns after b*}

test block-4.2 {a bus port is refused} -body {
    ::blocksim::ports "module m (a, y);\n  input \[1:0\] a;\n  output y;\nendmodule\n" bus.v
} -returnCodes error -result {blocksim: bus.v: m has a bus port, which the wrapper does not handle}

test block-4.3 {a port without a direction is refused} -body {
    ::blocksim::ports "module m (a, y);\n  input a;\nendmodule\n" nodir.v
} -returnCodes error -result {blocksim: nodir.v: port y of m has no direction}

test block-4.4 {a module header without a port list is refused} -body {
    ::blocksim::ports "module m;\n  input a;\nendmodule\n" header.v
} -returnCodes error -result {blocksim: header.v: a module header could not be read}

test block-4.5 {a module without endmodule is refused} -body {
    ::blocksim::ports "module m (a);\n  input a;\n" open.v
} -returnCodes error -result {blocksim: open.v: m has no endmodule}

test block-4.6 {a file with no module is refused} -body {
    set path [file join $scratch empty.v]
    set channel [open $path w]
    puts $channel "// nothing here"
    close $channel
    ::blocksim::delayed [list $path] [file join $scratch empty_cells.v] 0.01
} -returnCodes error -match glob -result {blocksim: */empty.v holds no module}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
