# ============================================================================
# verilog.tcl   Behavioural Verilog writer for Brenk cells
# ============================================================================

if {[info commands ::brenk::liberty::function_of] eq ""} {
    source [file join [file dirname [file normalize [info script]]] liberty.tcl]
}
if {[info commands ::brenk::files::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] files.tcl]
}

namespace eval ::brenk::verilog {
    namespace export module write

    # Net names of the model itself
    variable own {rise fall}

    # Reserved words of IEEE 1800-2012, which covers IEEE 1364-2005
    variable reserved {
        accept_on alias always always_comb always_ff always_latch and assert
        assign assume automatic before begin bind bins binsof bit break buf
        bufif0 bufif1 byte case casex casez cell chandle checker class clocking
        cmos config const constraint context continue cover covergroup
        coverpoint cross deassign default defparam design disable dist do edge
        else end endcase endchecker endclass endclocking endconfig endfunction
        endgenerate endgroup endinterface endmodule endpackage endprimitive
        endprogram endproperty endsequence endspecify endtable endtask enum
        event eventually expect export extends extern final first_match for
        force foreach forever fork forkjoin function generate genvar global
        highz0 highz1 if iff ifnone ignore_bins illegal_bins implements implies
        import incdir include initial inout input inside instance int integer
        interconnect interface intersect join join_any join_none large let
        liblist library local localparam logic longint macromodule matches
        medium modport module nand negedge nettype new nexttime nmos nor
        noshowcancelled not notif0 notif1 null or output package packed
        parameter pmos posedge primitive priority program property protected
        pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent pure
        rand randc randcase randsequence rcmos real realtime ref reg reject_on
        release repeat restrict return rnmos rpmos rtran rtranif0 rtranif1
        s_always s_eventually s_nexttime s_until s_until_with scalared sequence
        shortint shortreal showcancelled signed small soft solve specify
        specparam static string strong strong0 strong1 struct super supply0
        supply1 sync_accept_on sync_reject_on table tagged task this throughout
        time timeprecision timeunit tran tranif0 tranif1 tri tri0 tri1 triand
        trior trireg type typedef union unique unique0 unsigned until
        until_with untyped use uwire var vectored virtual void wait wait_order
        wand weak weak0 weak1 while wildcard wire with within wor xnor xor
    }
}

proc ::brenk::verilog::fail {message} {
    return -code error -errorcode {BRENK VIEW} "brenk: $message"
}

# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

proc ::brenk::verilog::product {terms} {
    join $terms " & "
}

# OR of a control term and a product, with the product bracketed when needed
proc ::brenk::verilog::either {control terms} {
    set product [product $terms]
    if {[llength $terms] > 1} {
        set product ($product)
    }
    return "$control | $product"
}

# File banner and module header
proc ::brenk::verilog::opening {name title ports} {
    list \
        "// ============================================================================" \
        "// $name.v   $title" \
        "// ============================================================================" \
        "" \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "" \
        "module $name ([join $ports {, }]);" \
        ""
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc ::brenk::verilog::module {cell {timing ""}} {
    variable own
    variable reserved

    set function [::brenk::liberty::function_of $cell]
    if {[dict get $function kind] eq "table"} {
        return [table_module $cell $function $timing]
    }
    dict with function {}
    set name [dict get $cell name]
    foreach port [concat $inputs $reset $set $output] {
        if {$port in $reserved || $port in $own} {
            fail "$name: port name \"$port\" is a Verilog word or model net"
        }
    }
    if {$name in $reserved} {
        fail "cell name \"$name\" is a Verilog reserved word"
    }

    # Rise and fall conditions
    set rising $inputs
    set falling [lmap input $main {string cat ~ $input}]
    if {$reset ne ""} {
        set rising [linsert $rising 0 $reset]
    }
    if {$set ne ""} {
        set falling [linsert $falling 0 $set]
    }
    set rise [expr {$set ne "" ? [either ~$set $rising] : [product $rising]}]
    set fall [expr {$reset ne "" ? [either ~$reset $falling] : [product $falling]}]

    set lines [opening $name "Behavioural model of a Muller C-element" \
                   [concat $inputs $reset $set $output]]
    lappend lines \
        "  input  [join [concat $inputs $reset $set] {, }];" \
        "  output $output;" \
        "  reg    $output;" \
        "  reg    rise, fall;" \
        "" \
        "  // $output powers up as x and holds until rise or fall is asserted. An x on" \
        "  // rise or fall makes $output x, even where $output would hold. The terms" \
        "  // are formed inside the block, so that inputs that change in one time" \
        "  // step are seen together and no half-applied change is latched."
    if {$reset ne "" && $set ne ""} {
        lappend lines \
            "  // $reset and $set low together give x, since the cell does not define" \
            "  // that state."
    }

    # State
    set update [list \
        "if (rise === 1'b1)" \
        "  $output = 1'b1;" \
        "else if (fall === 1'b1)" \
        "  $output = 1'b0;" \
        "else if (rise !== 1'b0 || fall !== 1'b0)" \
        "  $output = 1'bx;"]
    lappend lines "  always @* begin" "    rise = $rise;" "    fall = $fall;"
    if {$reset ne "" && $set ne ""} {
        lappend lines \
            "    if ((~$reset & ~$set) !== 1'b0)" \
            "      $output = 1'bx;" \
            "    else [lindex $update 0]"
        set update [lrange $update 1 end]
    }
    foreach line $update {
        lappend lines "    $line"
    }
    lappend lines "  end"

    # Path delays
    if {[string trim $timing] ne ""} {
        lappend lines "" {*}[split [string trimright $timing] \n]
    }

    lappend lines "" "endmodule" "" "`endcelldefine"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Models from a statetable
# ----------------------------------------------------------------------------

# The rows are tried in turn, as the Liberty view lists them. A row matches
# when every input and node it names holds that level exactly, so an input
# at x or z matches no row and every node goes to x.
proc ::brenk::verilog::table_module {cell function timing} {
    variable reserved
    set name [dict get $cell name]
    set inputs [dict get $function inputs]
    set nodes [dict get $function nodes]
    set outputs [dict get $function outputs]
    foreach port [concat $inputs [dict keys $outputs] $nodes] {
        if {$port in $reserved} {
            fail "$name: port or node name \"$port\" is a Verilog word"
        }
    }
    if {$name in $reserved} {
        fail "cell name \"$name\" is a Verilog reserved word"
    }

    set lines [opening $name "Behavioural model from the cell's statetable" \
                   [concat $inputs [dict keys $outputs]]]
    lappend lines \
        "  input  [join $inputs {, }];" \
        "  output [join [dict keys $outputs] {, }];" \
        "  reg    [join $nodes {, }];" \
        ""
    dict for {pin node} $outputs {
        lappend lines "  assign $pin = $node;"
    }
    lappend lines "" \
        "  // The nodes power up as x. Inputs that one process changes in one" \
        "  // time step reach the block together, because the block runs only" \
        "  // once that process waits." \
        "  always @* begin"

    set first 1
    foreach row [dict get $function rows] {
        lassign $row levels current next
        set terms {}
        foreach column [concat $inputs $nodes] level [concat $levels $current] {
            if {$level ne "-"} {
                lappend terms "$column === 1'b[expr {$level eq "H"}]"
            }
        }
        set test [expr {[llength $terms] ? [join $terms " && "] : "1'b1"}]
        set keyword [expr {$first ? "if" : "end else if"}]
        lappend lines "    $keyword ($test) begin"
        set first 0
        foreach node $nodes value $next {
            switch -- $value {
                L {lappend lines "      $node = 1'b0;"}
                H {lappend lines "      $node = 1'b1;"}
                X {lappend lines "      $node = 1'bx;"}
            }
        }
    }
    lappend lines "    end else begin"
    foreach node $nodes {
        lappend lines "      $node = 1'bx;"
    }
    lappend lines "    end" "  end"

    if {[string trim $timing] ne ""} {
        lappend lines "" {*}[split [string trimright $timing] \n]
    }
    lappend lines "" "endmodule" "" "`endcelldefine"
    return "[join $lines \n]\n"
}

proc ::brenk::verilog::write {cell path {timing ""}} {
    set text [module $cell $timing]
    if {[catch {::brenk::files::write $path $text} message]} {
        fail "cannot write $path: $message"
    }
    return $path
}
