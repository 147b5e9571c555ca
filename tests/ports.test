# ============================================================================
# ports.test   Verilog header against the CDL .SUBCKT port order
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl brenk release.tcl]
source [file join $root tests ports.tcl]

set verilog [file join $root verilog brk_c2_x1.v]
set cdl     [file join $root cdl brk_c2_x1.cdl]

proc against {verilogPath cdlPath} {
    ::brenk::ports::match brk_c2_x1 $verilogPath $cdlPath
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

test ports-1.1 {the committed model's header is read in order} -body {
    ::brenk::ports::verilog $verilog brk_c2_x1
} -result {a b q}

test ports-1.2 {the committed .SUBCKT line is read in order, supplies too} -body {
    ::brenk::ports::cdl $cdl brk_c2_x1
} -result {a b q VDD VSS}

test ports-1.3 {a header over several lines with comments is read} -body {
    ::brenk::ports::verilog [file join $cases ports_multiline.v] brk_c2_x1
} -result {a b q}

test ports-1.4 {a .SUBCKT line with continuation lines is read} -body {
    ::brenk::ports::cdl [file join $cases ports_continued.cdl] brk_c2_x1
} -result {a b q VDD VSS}

test ports-1.5 {a header with directions in it fails} -body {
    ::brenk::ports::verilog [file join $cases ports_ansi.v] brk_c2_x1
} -returnCodes error -match glob \
    -result {the module header of brk_c2_x1 in */ports_ansi.v has "input a", which is no port name}

test ports-1.6 {a Verilog file without the module header fails} -body {
    ::brenk::ports::verilog [file join $cases ports_noheader.v] brk_c2_x1
} -returnCodes error -match glob -result {Verilog file */ports_noheader.v has no module header for brk_c2_x1}

test ports-1.7 {a module of another name is no header of the cell} -body {
    ::brenk::ports::verilog $verilog brk_c2_x2
} -returnCodes error -match glob -result {Verilog file */brk_c2_x1.v has no module header for brk_c2_x2}

test ports-1.8 {a CDL without the .SUBCKT line fails} -body {
    ::brenk::ports::cdl [file join $cases ports_nosubckt.cdl] brk_c2_x1
} -returnCodes error -match glob -result {CDL file */ports_nosubckt.cdl has no .SUBCKT line for brk_c2_x1}

test ports-1.9 {a missing Verilog file fails} -body {
    ::brenk::ports::verilog [file join $cases ports_none.v] brk_c2_x1
} -returnCodes error -match glob -result {Verilog file */ports_none.v cannot be read}

test ports-1.10 {a missing CDL file fails} -body {
    ::brenk::ports::cdl [file join $cases ports_none.cdl] brk_c2_x1
} -returnCodes error -match glob -result {CDL file */ports_none.cdl cannot be read}

test ports-1.11 {a .SUBCKT line without VSS fails} -body {
    against $verilog [file join $cases ports_nosupply.cdl]
} -returnCodes error -match glob -result {the .SUBCKT line of brk_c2_x1 in */ports_nosupply.cdl has no VSS}

# ----------------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------------

test ports-2.1 {the committed brk_c2_x1 views agree} -body {
    against $verilog $cdl
} -result {a b q}

test ports-2.2 {a header over several lines agrees with the committed CDL} -body {
    against [file join $cases ports_multiline.v] [file join $cases ports_continued.cdl]
} -result {a b q}

test ports-2.3 {a .SUBCKT line in another order fails} -body {
    against $verilog [file join $cases ports_reordered.cdl]
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (a b q) and the .SUBCKT line without VDD and VSS has (b a q)}

test ports-2.4 {a header in another order fails} -body {
    against [file join $cases ports_reordered.v] $cdl
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (q b a) and the .SUBCKT line without VDD and VSS has (a b q)}

test ports-2.5 {a header one port short fails} -body {
    against [file join $cases ports_short.v] $cdl
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (a b) and the .SUBCKT line without VDD and VSS has (a b q)}

test ports-2.6 {a header with one port more fails} -body {
    against [file join $cases ports_long.v] $cdl
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (a b c q) and the .SUBCKT line without VDD and VSS has (a b q)}

test ports-2.7 {a .SUBCKT line one port short fails} -body {
    against $verilog [file join $cases ports_short.cdl]
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (a b q) and the .SUBCKT line without VDD and VSS has (a b)}

test ports-2.8 {a .SUBCKT line with one port more fails} -body {
    against $verilog [file join $cases ports_long.cdl]
} -returnCodes error \
    -result {brk_c2_x1: the Verilog header has (a b q) and the .SUBCKT line without VDD and VSS has (a b c q)}

test ports-2.9 {a header without a module fails the comparison} -body {
    against [file join $cases ports_noheader.v] $cdl
} -returnCodes error -match glob -result {Verilog file */ports_noheader.v has no module header for brk_c2_x1}

test ports-2.10 {a CDL without .SUBCKT fails the comparison} -body {
    against $verilog [file join $cases ports_nosubckt.cdl]
} -returnCodes error -match glob -result {CDL file */ports_nosubckt.cdl has no .SUBCKT line for brk_c2_x1}

# ----------------------------------------------------------------------------
# Committed cells
# ----------------------------------------------------------------------------

set release [::brenk::release::cells [file join $root cells release.tcl]]

foreach cell $release {
    test ports-3.$cell "verilog/$cell.v and cdl/$cell.cdl list the ports in one order" -body {
        ::brenk::ports::match $cell [file join $root verilog $cell.v] \
            [file join $root cdl $cell.cdl]
    } -match regexp -result {^\S+( \S+)*$}
}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
