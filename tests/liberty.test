# ============================================================================
# liberty.test   Tests of the Liberty writer
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk liberty.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_liberty_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The table's corner dicts, with keys the writer does not use
set typical [brenk::table::corner typ]
set slow    [brenk::table::corner slow]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc celem {name inputs {plus {}} {reset {}} {set {}}} {
    set pincap {}
    foreach pin [concat $inputs $reset $set] {
        dict set pincap $pin 0.002
    }
    dict create name $name area 20 pincap $pincap function [dict create \
        kind celem inputs $inputs plus $plus reset $reset set $set output q]
}

proc release {} {
    list \
        {name brk_c2_x1 area 29.03 function {kind celem inputs {a b} plus {} reset {} set {} output q} pincap {a 0.0021 b 0.0019}} \
        [celem brk_c2a_x1 {a b} b] \
        [celem brk_c2r_x1 {a b} {} rn] \
        [celem brk_c2s_x1 {a b} {} {} sn] \
        [celem brk_c3_x1 {a b c}] \
        [celem brk_c4p_x1 {a b c d} {c d}] \
        [celem brk_c4rs_x1 {a b c d} d rn sn]
}

proc refusal {cell} {
    brenk::liberty::library $::typical [list $cell]
}

proc change {cell path value} {
    dict set cell {*}$path $value
    return $cell
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Next level of q by the rules of the C-element: 1, 0, hold or X
proc rule {inputs plus reset set levels} {
    set low {}
    foreach control [concat $reset $set] {
        if {![dict get $levels $control]} {
            lappend low $control
        }
    }
    if {[llength $low] == 2} {
        return X
    }
    if {$low ne ""} {
        return [expr {$low eq $reset ? 0 : 1}]
    }
    set all 1
    set none 1
    foreach input $inputs {
        if {![dict get $levels $input]} {
            set all 0
        }
        if {$input ni $plus && [dict get $levels $input]} {
            set none 0
        }
    }
    if {$all} {
        return 1
    }
    return [expr {$none ? 0 : "hold"}]
}

# Next-state words of every row that takes LEVELS
proc taken {rows columns levels} {
    set found {}
    foreach row $rows {
        lassign [split $row :] values current next
        set fits 1
        foreach column $columns value $values {
            set level [dict get $levels $column]
            if {($value eq "L" && $level) || ($value eq "H" && !$level) ||
                    $value ni {L H -}} {
                set fits 0
            }
        }
        if {$fits} {
            lappend found [string trim $next]
        }
    }
    return $found
}

# Every input vector against the rules; returns the vectors that disagree
proc disagreements {rows inputs plus reset set} {
    set columns [concat $inputs $reset $set]
    set faults {}
    for {set code 0} {$code < (1 << [llength $columns])} {incr code} {
        set levels {}
        set bit 0
        foreach column $columns {
            dict set levels $column [expr {($code >> $bit) & 1}]
            incr bit
        }
        set wanted [dict get {1 H 0 L hold N X X} [rule $inputs $plus $reset $set $levels]]
        set found [taken $rows $columns $levels]
        if {$found ne [list $wanted]} {
            lappend faults "[dict values $levels] gives {$found}, not $wanted"
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Statetable rows
# ----------------------------------------------------------------------------

test liberty-1.1 {two inputs} -body {
    brenk::liberty::statetable [celem brk_c2_x1 {a b}]
} -result {{H H : - : H} {L L : - : L} {H L : - : N} {L H : - : N}}

test liberty-1.2 {plus, reset and set may be left out} -body {
    brenk::liberty::statetable {name brk_c2_x1 function {kind celem inputs {a b} output q}}
} -result {{H H : - : H} {L L : - : L} {H L : - : N} {L H : - : N}}

test liberty-1.3 {three inputs} -body {
    brenk::liberty::statetable [celem brk_c3_x1 {a b c}]
} -result {{H H H : - : H} {L L L : - : L} {H L - : - : N} {H H L : - : N} {L H - : - : N} {L L H : - : N}}

test liberty-1.4 {plus input takes part only in the rise} -body {
    brenk::liberty::statetable [celem brk_c2a_x1 {a b} b]
} -result {{H H : - : H} {L - : - : L} {H L : - : N}}

test liberty-1.5 {reset forces 0 while low} -body {
    brenk::liberty::statetable [celem brk_c2r_x1 {a b} {} rn]
} -result {{- - L : - : L} {H H H : - : H} {L L H : - : L} {H L H : - : N} {L H H : - : N}}

test liberty-1.6 {set forces 1 while low} -body {
    brenk::liberty::statetable [celem brk_c2s_x1 {a b} {} {} sn]
} -result {{- - L : - : H} {H H H : - : H} {L L H : - : L} {H L H : - : N} {L H H : - : N}}

test liberty-1.7 {reset and set low together are unknown} -body {
    brenk::liberty::statetable [celem brk_c2rs_x1 {a b} {} rn sn]
} -result {{- - L H : - : L} {- - H L : - : H} {- - L L : - : X} {H H H H : - : H} {L L H H : - : L} {H L H H : - : N} {L H H H : - : N}}

test liberty-1.8 {four inputs, two of them plus} -body {
    brenk::liberty::statetable [celem brk_c4p_x1 {a b c d} {b d}]
} -result {{H H H H : - : H} {L - L - : - : L} {H - L - : - : N} {L - H - : - : N} {H L H - : - : N} {H H H L : - : N}}

test liberty-1.9 {every vector takes one row, as the rules say} -body {
    set faults {}
    foreach inputs {{a b} {a b c} {a b c d}} {
        set count [llength $inputs]
        foreach plus [list {} [lindex $inputs end] [lrange $inputs 1 end] [lrange $inputs 0 end-1]] {
            foreach {reset set} {{} {} rn {} {} sn rn sn} {
                set rows [brenk::liberty::statetable [celem brk_test $inputs $plus $reset $set]]
                lappend faults {*}[disagreements $rows $inputs $plus $reset $set]
            }
        }
    }
    return $faults
} -result {}

test liberty-1.10 {rule check catches a missing, a doubled and a wrong row} -body {
    set rows [brenk::liberty::statetable [celem brk_c2_x1 {a b}]]
    list \
        [llength [disagreements [lrange $rows 0 end-1] {a b} {} {} {}]] \
        [llength [disagreements [linsert $rows 0 {L H : - : L}] {a b} {} {} {}]] \
        [llength [disagreements [lreplace $rows 0 0 {H H : - : N}] {a b} {} {} {}]] \
        [llength [disagreements [lreplace $rows 0 0 {H H : - : Q}] {a b} {} {} {}]]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Refused cells and corners
# ----------------------------------------------------------------------------

test liberty-2.1 {missing key} -body {
    set faults {}
    foreach key {name area function pincap} {
        if {![catch {refusal [dict remove [celem brk_c2_x1 {a b}] $key]} message] ||
                ![string match "brenk: *has no key $key" $message]} {
            lappend faults "$key: $message"
        }
    }
    foreach key {kind inputs output} {
        set cell [celem brk_c2_x1 {a b}]
        dict unset cell function $key
        if {![catch {refusal $cell} message] ||
                ![string match "brenk: *has no key $key" $message]} {
            lappend faults "$key: $message"
        }
    }
    return $faults
} -result {}

test liberty-2.2 {unknown kind} -body {
    refusal [change [celem brk_c2_x1 {a b}] {function kind} mutex]
} -returnCodes error -result {brenk: brk_c2_x1: unknown cell kind "mutex"}

test liberty-2.3 {one input} -body {
    refusal [celem brk_c1_x1 a]
} -returnCodes error -result {brenk: brk_c1_x1: a C-element takes 2 to 4 inputs, not 1}

test liberty-2.4 {five inputs} -body {
    refusal [celem brk_c5_x1 {a b c d e}]
} -returnCodes error -result {brenk: brk_c5_x1: a C-element takes 2 to 4 inputs, not 5}

test liberty-2.5 {four inputs are taken} -body {
    llength [brenk::liberty::statetable [celem brk_c4_x1 {a b c d}]]
} -result 8

test liberty-2.6 {plus list holding every input} -body {
    refusal [celem brk_c2a_x1 {a b} {a b}]
} -returnCodes error -result {brenk: brk_c2a_x1: plus list must leave at least one input out}

test liberty-2.7 {plus input that is no input} -body {
    refusal [celem brk_c2a_x1 {a b} c]
} -returnCodes error -result {brenk: brk_c2a_x1: plus input "c" is not an input}

test liberty-2.8 {reset named like an input} -body {
    refusal [celem brk_c2r_x1 {a b} {} b]
} -returnCodes error -result {brenk: brk_c2r_x1: port name "b" is used twice}

test liberty-2.9 {reset and set on one name} -body {
    refusal [celem brk_c2rs_x1 {a b} {} rn rn]
} -returnCodes error -result {brenk: brk_c2rs_x1: port name "rn" is used twice}

test liberty-2.10 {names that differ only in case} -body {
    refusal [celem brk_c2_x1 {a A}]
} -returnCodes error -result {brenk: brk_c2_x1: port name "A" is used twice}

test liberty-2.11 {supply and state names are reserved} -body {
    list [catch {refusal [celem brk_c2_x1 {a vdd}]} message] $message \
        [catch {refusal [celem brk_c2_x1 {iq b}]} message] $message
} -result {1 {brenk: brk_c2_x1: port name "vdd" is reserved} 1 {brenk: brk_c2_x1: port name "iq" is reserved}}

test liberty-2.12 {unknown function key} -body {
    refusal [change [celem brk_c2_x1 {a b}] {function rest} rn]
} -returnCodes error -result {brenk: brk_c2_x1: unknown function key "rest"}

test liberty-2.13 {pincap missing an input} -body {
    refusal [change [celem brk_c2r_x1 {a b} {} rn] pincap {a 0.002 b 0.002}]
} -returnCodes error -result {brenk: brk_c2r_x1: pincap has no value for input rn}

test liberty-2.14 {pincap naming no input} -body {
    refusal [change [celem brk_c2_x1 {a b}] {pincap q} 0.002]
} -returnCodes error -result {brenk: brk_c2_x1: pincap names q, which is no input}

test liberty-2.15 {garbled and zero numbers} -body {
    set faults {}
    foreach {path value} {area 0 area -1 area 12um area {} {pincap a} 0 {pincap a} x {pincap a} Inf} {
        if {![catch {refusal [change [celem brk_c2_x1 {a b}] $path $value]} message] ||
                ![string match "brenk: brk_c2_x1: *" $message]} {
            lappend faults "$path $value: $message"
        }
    }
    return $faults
} -result {}

test liberty-2.16 {cell that is no dict} -body {
    refusal {name brk_c2_x1 area}
} -returnCodes error -result {brenk: cell is not a dict}

test liberty-2.17 {inputs that are no list} -body {
    refusal [change [celem brk_c2_x1 {a b}] {function inputs} {a "b}]
} -returnCodes error -result {brenk: brk_c2_x1: inputs "a "b" is not a list}

test liberty-2.18 {no cells, and a cell given twice} -body {
    list [catch {brenk::liberty::library $typical {}} message] $message \
        [catch {brenk::liberty::library $typical [list [celem brk_c2_x1 {a b}] [celem brk_c2_x1 {a b}]]} message] $message
} -result {1 {brenk: library typ_1p20V_25C has no cells} 1 {brenk: cell brk_c2_x1 is given twice}}

test liberty-2.19 {corner faults} -body {
    set faults {}
    foreach corner [list \
            [dict remove $typical vdd] \
            [dict replace $typical vdd 1.08] \
            [dict replace $typical temp 125] \
            [dict replace $typical vdd 1.2V] \
            [dict replace $typical name typical] \
            [dict replace $typical process {}] \
            [dict replace $slow temp 25]] {
        if {![catch {brenk::liberty::library $corner [list [celem brk_c2_x1 {a b}]]} message] ||
                ![string match "brenk: *" $message]} {
            lappend faults "$corner: $message"
        }
    }
    return $faults
} -result {}

test liberty-2.20 {negative temperature in a corner name} -body {
    string match {*nom_temperature : -40;*} [brenk::liberty::library \
        {name fast_1p32V_m40C process ff vdd 1.32 temp -40} [list [celem brk_c2_x1 {a b}]]]
} -result 1

test liberty-2.21 {lists that must hold one name, and a plus input twice} -body {
    lmap cell [list \
            [change [celem brk_c2_x1 {a b}] {function output} {q qn}] \
            [change [celem brk_c2_x1 {a b}] {function output} {}] \
            [celem brk_c2r_x1 {a b} {} {rn rm}] \
            [celem brk_c4a_x1 {a b c d} {c c}]] {
        catch {refusal $cell} message
        set message
    }
} -result {{brenk: brk_c2_x1: output must be one name, not "q qn"} {brenk: brk_c2_x1: output must be one name, not ""} {brenk: brk_c2r_x1: reset must be one name, not "rn rm"} {brenk: brk_c4a_x1: plus list "c c" repeats an input}}

# ----------------------------------------------------------------------------
# Library text
# ----------------------------------------------------------------------------

test liberty-3.1 {written library equals the expected text} -body {
    set path [file join $scratch brenk_typ_1p20V_25C.lib]
    brenk::liberty::write $typical [lrange [release] 0 0] $path
    list [expr {[slurp $path] eq [slurp [file join $root tests cases liberty_brk_c2_x1_typ_1p20V_25C.lib]]}] \
        [file exists $path.tmp]
} -result {1 0}

test liberty-3.2 {slow corner header} -body {
    set text [brenk::liberty::library $slow [lrange [release] 0 0]]
    lmap pattern {
        {library (brenk_slow_1p08V_125C) *}
        {  nom_voltage     : 1.08;}
        {  nom_temperature : 125;}
        {  voltage_map (VDD, 1.08);}
        {  default_operating_conditions : slow_1p08V_125C;}
        {    temperature : 125;}
    } {
        expr {[lsearch -glob [split $text \n] $pattern] >= 0}
    }
} -result {1 1 1 1 1 1}

test liberty-3.3 {refused cell leaves no file} -body {
    set path [file join $scratch refused.lib]
    catch {brenk::liberty::write $typical [list [celem brk_c1_x1 a]] $path} message
    list $message [file exists $path] [file exists $path.tmp]
} -result {{brenk: brk_c1_x1: a C-element takes 2 to 4 inputs, not 1} 0 0}

test liberty-3.4 {unwritable path} -body {
    set path [file join $scratch missing brenk.lib]
    list [catch {brenk::liberty::write $typical [lrange [release] 0 0] $path} message] \
        [string match "brenk: cannot write $path: *" $message] [file exists $path.tmp]
} -result {1 1 0}

test liberty-3.5 {table templates equal the kit's} -body {
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set own [brenk::liberty::library $typical [lrange [release] 0 0]]
    lmap name {CONSTRAINT_4x4 POWER_7x7ds1 TIMING_DELAY_7x7ds1} {
        set pattern "_template \\($name\\) \\{\[^\}\]*\\}"
        if {![regexp $pattern $kit theirs] || ![regexp $pattern $own ours]} {
            string cat "$name missing"
        } else {
            expr {[regsub -all {\s+} $theirs " "] eq [regsub -all {\s+} $ours " "]}
        }
    }
} -result {1 1 1}

test liberty-3.6 {keys of the corner table the writer does not use change nothing} -body {
    set bare [dict filter $typical key name process vdd temp]
    list [dict size $bare] [dict size $typical] [expr {
        [brenk::liberty::library $bare [release]] eq [brenk::liberty::library $typical [release]]}]
} -result {4 7 1}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

proc opensta {path} {
    set script [file join $::scratch sta.tcl]
    spill $script "read_liberty $path\nputs \"CELLS \[llength \[get_lib_cells */*\]\]\"\n"
    exec sta -no_init -no_splash -exit $script 2>@1
}

test liberty-4.1 {OpenSTA reads every variant with no complaint} -body {
    set path [file join $scratch release.lib]
    brenk::liberty::write $slow [release] $path
    set said [opensta $path]
    list [regexp -all -line -nocase {^\[?(warning|error)} $said] [regexp -inline {CELLS \d+} $said]
} -result {0 {{CELLS 7}}}

test liberty-4.2 {OpenSTA complains of a garbled row} -body {
    set path [file join $scratch garbled.lib]
    spill $path [string map {{H H : - : H} {H : - : H}} \
        [brenk::liberty::library $typical [lrange [release] 0 0]]]
    regexp -line {^Warning.*table row has 1 input values but 2 are required} [opensta $path]
} -result 1

test liberty-4.3 {Yosys reads every variant, with its ports} -body {
    set path [file join $scratch release.lib]
    set boxes [file join $scratch boxes.v]
    brenk::liberty::write $typical [release] $path
    set said [exec yosys -q -p "read_liberty -lib $path; write_verilog -blackboxes $boxes" 2>@1]
    set ports {}
    foreach {- name list} [regexp -all -inline -line {^module (\w+)\((.*)\);$} [slurp $boxes]] {
        dict set ports $name [lsort [split [string map {" " ""} $list] ,]]
    }
    list $said [lsort -stride 2 $ports]
} -result {{} {brk_c2_x1 {a b q} brk_c2a_x1 {a b q} brk_c2r_x1 {a b q rn} brk_c2s_x1 {a b q sn} brk_c3_x1 {a b c q} brk_c4p_x1 {a b c d q} brk_c4rs_x1 {a b c d q rn sn}}}

# ----------------------------------------------------------------------------
# Cells with their statetable given as rows
# ----------------------------------------------------------------------------

# The mutex as its family gives it, with pin capacitances
proc mutex {} {
    dict create name brk_mutex2_x1 area 47.174 pincap {r1 0.002 r2 0.0022} \
        function [dict create kind table inputs {r1 r2} nodes {IG1 IG2} \
            outputs {g1 IG1 g2 IG2} rows {
                {L L : - - : L L} {H L : - - : H L} {L H : - - : L H}
                {H H : L L : H L} {H H : H L : N N} {H H : L H : N N}
                {H H : H H : X X}}]
}

proc mutex_with {path value} {
    change [mutex] [concat function $path] $value
}

test liberty-5.1 {a table cell keeps its rows as given} -body {
    brenk::liberty::statetable [mutex]
} -result {{L L : - - : L L} {H L : - - : H L} {L H : - - : L H} {H H : L L : H L} {H H : H L : N N} {H H : L H : N N} {H H : H H : X X}}

test liberty-5.2 {a table cell has one internal pin for each node and an output on each} -body {
    set text [brenk::liberty::library $typical [list [mutex]]]
    list [regexp -inline {statetable \("[^"]*", "[^"]*"\)} $text] \
        [regexp -all -inline -line {^    pin \((\w+)\)} $text] \
        [regexp -all -inline {state_function *: "\w+"} $text]
} -result {{{statetable ("r1 r2", "IG1 IG2")}} {{    pin (IG1)} IG1 {    pin (IG2)} IG2 {    pin (r1)} r1 {    pin (r2)} r2 {    pin (g1)} g1 {    pin (g2)} g2} {{state_function     : "IG1"} {state_function     : "IG2"}}}

test liberty-5.3 {OpenSTA reads the table cell with no complaint} -body {
    set path [file join $scratch mutex.lib]
    brenk::liberty::write $slow [concat [release] [list [mutex]]] $path
    set said [opensta $path]
    list [regexp -all -line -nocase {^\[?(warning|error)} $said] [regexp -inline {CELLS \d+} $said]
} -result {0 {{CELLS 8}}}

test liberty-5.4 {Yosys reads the table cell with its ports} -body {
    set path [file join $scratch mutex_yosys.lib]
    set boxes [file join $scratch mutex_boxes.v]
    brenk::liberty::write $typical [list [mutex]] $path
    set said [exec yosys -q -p "read_liberty -lib $path; write_verilog -blackboxes $boxes" 2>@1]
    list $said [regexp -inline -line {^module \w+\(.*\);$} [slurp $boxes]]
} -result {{} {{module brk_mutex2_x1(r1, r2, g1, g2);}}}

test liberty-5.5 {two rows that one vector and state can match are refused} -body {
    refusal [mutex_with rows {{L L : - - : L L} {L - : - - : L H} {H - : - - : H L}}]
} -returnCodes error -result {brenk: brk_mutex2_x1: rows "L L : - -" and "L - : - -" overlap}

test liberty-5.6 {rows one column apart are taken} -body {
    llength [brenk::liberty::statetable [mutex_with rows {{L - : - - : L L} {H - : - - : H L}}]]
} -result 2

test liberty-5.7 {a row with a column short, a level out of place or no colons is refused} -body {
    list [catch {refusal [mutex_with rows {{L : - - : L L}}]} said] $said \
        [catch {refusal [mutex_with rows {{L L : - - : L N} {H L : N - : H L}}]} said] $said \
        [catch {refusal [mutex_with rows {{L L - - L L}}]} said] $said
} -result {1 {brenk: brk_mutex2_x1: row "L : - - : L L" does not hold 2 inputs and 2 nodes} 1 {brenk: brk_mutex2_x1: row "H L : N - : H L" holds "N" where L, H, - may stand} 1 {brenk: brk_mutex2_x1: row "L L - - L L" is not three groups parted by colons}}

test liberty-5.8 {an output following no node, an odd outputs list and a missing key are refused} -body {
    list [catch {refusal [mutex_with outputs {g1 IG3 g2 IG2}]} said] $said \
        [catch {refusal [mutex_with outputs {g1 IG1 g2}]} said] $said \
        [catch {refusal [change [mutex] function [dict remove [dict get [mutex] function] rows]]} said] $said
} -result {1 {brenk: brk_mutex2_x1: output g1 follows "IG3", which is no node} 1 {brenk: brk_mutex2_x1: outputs must pair each output with its node} 1 {brenk: function of brk_mutex2_x1 has no key rows}}

test liberty-5.9 {names used twice, reserved or unknown keys are refused} -body {
    list [catch {refusal [mutex_with nodes {IG1 r1}]} said] $said \
        [catch {refusal [mutex_with outputs {g1 IG1 g1 IG2}]} said] $said \
        [catch {refusal [mutex_with inputs {r1 VDD}]} said] $said \
        [catch {refusal [mutex_with plus {r1}]} said] $said
} -result {1 {brenk: brk_mutex2_x1: name "r1" is used twice} 1 {brenk: brk_mutex2_x1: name "g1" is used twice} 1 {brenk: brk_mutex2_x1: port name "VDD" is reserved} 1 {brenk: brk_mutex2_x1: unknown function key "plus"}}

test liberty-5.10 {the pin capacitances of a table cell are its inputs'} -body {
    list [catch {refusal [change [mutex] pincap {r1 0.002}]} said] $said \
        [catch {refusal [change [mutex] pincap {r1 0.002 r2 0.002 g1 0.001}]} said] $said
} -result {1 {brenk: brk_mutex2_x1: pincap has no value for input r2} 1 {brenk: brk_mutex2_x1: pincap names g1, which is no input}}

test liberty-5.11 {the output pins of both kinds of function} -body {
    list [brenk::liberty::output_pins [dict get [mutex] function]] \
        [brenk::liberty::output_pins [dict get [celem x {a b}] function]]
} -result {{g1 g2} q}

# ----------------------------------------------------------------------------
# Timing and constraint groups
# ----------------------------------------------------------------------------

# A square table counting up from BASE, 0.1 a row and 0.01 a column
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

proc arc {pin edge output outputEdge {base 0.2}} {
    dict create pin $pin edge $edge output $output output_edge $outputEdge \
        delay [ramp 7 $base] transition [ramp 7 0.05]
}

proc limit {constraint pin edge related relatedEdge {base 0.15}} {
    dict create constraint $constraint pin $pin edge $edge related $related \
        related_edge $relatedEdge values [ramp 4 $base]
}

proc timed {} {
    dict replace [celem brk_c2r_x1 {a b} {} rn] \
        timing [list [arc a rise q rise] [arc a fall q fall 0.3] [arc rn fall q fall 0.4]] \
        constraints [list [limit recovery rn rise a fall] [limit removal rn rise a fall -0.1]]
}

proc timed_with {key index path value} {
    set cell [timed]
    set entries [dict get $cell $key]
    set entry [lindex $entries $index]
    dict set entry {*}$path $value
    dict set cell $key [lreplace $entries $index $index $entry]
    return $cell
}

proc refused_by {cell} {
    catch {refusal $cell} message
    return $message
}

# Related pins and table groups in the order written
proc names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp {related_pin\s+: "(\w+)"|^\s+(\w+) \((?:TIMING|CONSTRAINT)} $line -> pin group]} {
            lappend names $pin$group
        }
    }
    return $names
}

# The sense and type of each group, by its related pin
proc heads {output inputs timing} {
    set heads {}
    foreach line [brenk::liberty::timing_groups $output $inputs $timing] {
        if {[regexp {^\s+(related_pin|timing_sense|timing_type)\s+: "?(\w+)"?;$} $line -> key value]} {
            lappend heads $value
        }
    }
    return $heads
}

test liberty-6.1 {sense and type follow the edges of the entries} -body {
    lmap edges {
        {rise rise fall fall} {rise fall fall rise} {rise rise rise fall}
        {fall fall} {rise rise} {fall rise}
    } {
        heads q {a b} [lmap {edge outputEdge} $edges {arc a $edge q $outputEdge}]
    }
} -result {{a positive_unate combinational} {a negative_unate combinational} {a non_unate combinational} {a positive_unate combinational_fall} {a positive_unate combinational_rise} {a negative_unate combinational_rise}}

test liberty-6.2 {entries in either order give the same groups} -body {
    set timing [list [arc a rise q fall] [arc a fall q rise 0.3] [arc b fall q fall 0.4]]
    expr {[brenk::liberty::timing_groups q {a b} $timing] eq
          [brenk::liberty::timing_groups q {a b} [lreverse $timing]]}
} -result 1

test liberty-6.3 {groups follow the inputs and give rise tables before fall tables} -body {
    set timing [list [arc b fall q fall] [arc a fall q fall 0.3] [arc a rise q rise 0.4]]
    names [brenk::liberty::timing_groups q {a b} $timing]
} -result {a cell_rise rise_transition cell_fall fall_transition b cell_fall fall_transition}

test liberty-6.4 {an output takes only its own entries} -body {
    set timing [list [arc r1 rise g1 rise] [arc r1 fall g2 rise] [arc r2 rise g2 rise]]
    list [heads g1 {r1 r2} $timing] [heads g2 {r1 r2} $timing]
} -result {{r1 positive_unate combinational_rise} {r1 negative_unate combinational_rise r2 positive_unate combinational_rise}}

test liberty-6.5 {both input edges giving one output edge fail} -body {
    refusal [dict replace [timed] timing [list [arc a rise q rise] [arc a fall q rise]]]
} -returnCodes error -result {brenk: q from a: both input edges give a rise}

# The bar stands for the backslash that continues each row
test liberty-6.6 {a table group gives each row on its own line} -body {
    join [brenk::liberty::table_group cell_rise TIMING {{1 2.5} {0.1234567 -3e-4}}] \n
} -result [string map {| \\} {        cell_rise (TIMING) {
          values ("1, 2.5", |
                  "0.123457, -0.0003");
        }}]

test liberty-6.7 {constraint groups sit on the constrained pin and name the related edge} -body {
    set constraints [list [limit recovery rn rise a fall] [limit removal sn fall b rise] \
        [limit removal rn rise a fall -0.1]]
    lmap pin {rn sn a} {
        set lines [brenk::liberty::constraint_groups $pin $constraints]
        list [names $lines] [regexp -all -inline {(?:recovery|removal)_\w+} [join $lines]]
    }
} -result {{{a rise_constraint a rise_constraint} {recovery_falling removal_falling}} {{b fall_constraint} removal_rising} {{} {}}}

test liberty-6.8 {an output has a load limit only when it has timing of its own} -body {
    set bare [dict remove [timed] timing constraints]
    set table [dict replace [mutex] timing [list [arc r1 rise g1 rise]]]
    list [regexp -all -inline {max_capacitance +: [\d.]+;} [refusal [timed]]] \
        [regexp -all {max_capacitance} [refusal $bare]] \
        [regexp -all {max_capacitance +: 0.3;} [refusal $table]]
} -result {{{max_capacitance    : 0.3;}} 0 1}

test liberty-6.9 {OpenSTA reads the timed cells and their arcs} -body {
    set path [file join $scratch timed.lib]
    set cells [list [timed] [dict replace [mutex] timing \
        [list [arc r1 rise g1 rise] [arc r1 fall g2 rise 0.3] [arc r2 fall g2 fall 0.4]]]]
    brenk::liberty::write $typical $cells $path
    set script [file join $scratch arcs.tcl]
    spill $script [join [list "read_liberty $path" \
        "report_lib_cell brenk_typ_1p20V_25C/brk_c2r_x1" \
        "report_lib_cell brenk_typ_1p20V_25C/brk_mutex2_x1"] \n]
    set said [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -all -line -nocase {^\[?(warning|error)} $said] \
        [lmap arc [regexp -all -inline {\n \w+ -> \w+(?:\n  [^\n]+)+} $said] {
            regsub -all {\s+} [string trim $arc] " "
        }]
} -result {0 {{a -> rn recovery v -> ^} {a -> rn removal v -> ^} {a -> q combinational ^ -> ^ v -> v} {rn -> q combinational v -> v} {r1 -> g1 combinational ^ -> ^} {r1 -> g2 combinational v -> ^} {r2 -> g2 combinational v -> v}}}

# ----------------------------------------------------------------------------
# Refused timing and constraint entries
# ----------------------------------------------------------------------------

test liberty-7.1 {timing entries naming no pin, an unknown edge or given twice are refused} -body {
    list \
        [refused_by [timed_with timing 0 pin z]] \
        [refused_by [timed_with timing 0 pin q]] \
        [refused_by [timed_with timing 0 output a]] \
        [refused_by [timed_with timing 0 edge up]] \
        [refused_by [timed_with timing 0 output_edge {}]] \
        [refused_by [dict replace [timed] timing [list [arc a rise q rise] [arc a rise q rise 0.3]]]]
} -result {{brenk: brk_c2r_x1: timing names z, which is no input} {brenk: brk_c2r_x1: timing names q, which is no input} {brenk: brk_c2r_x1: timing names a, which is no output} {brenk: brk_c2r_x1: timing edges are rise or fall, not "up rise"} {brenk: brk_c2r_x1: timing edges are rise or fall, not "rise "} {brenk: brk_c2r_x1: timing gives a rise to q rise twice}}

test liberty-7.2 {timing tables a row or a column short or long are refused} -body {
    set table [ramp 7 0.2]
    list \
        [refused_by [timed_with timing 0 delay [lrange $table 0 5]]] \
        [refused_by [timed_with timing 0 delay [concat $table [lrange $table 0 0]]]] \
        [refused_by [timed_with timing 0 transition [lreplace $table 3 3 [lrange [lindex $table 3] 0 5]]]] \
        [refused_by [timed_with timing 0 transition [lreplace $table 3 3 [concat [lindex $table 3] 1]]]]
} -result {{brenk: brk_c2r_x1: delay of a rise to q rise has 6 rows, not 7} {brenk: brk_c2r_x1: delay of a rise to q rise has 8 rows, not 7} {brenk: brk_c2r_x1: transition of a rise to q rise has a row of 6 values, not 7} {brenk: brk_c2r_x1: transition of a rise to q rise has a row of 8 values, not 7}}

test liberty-7.3 {garbled timing is refused} -body {
    list \
        [refused_by [timed_with timing 0 delay [lreplace [ramp 7 0.2] 2 2 {1 2 3 x 5 6 7}]]] \
        [refused_by [dict replace [timed] timing {a "b}]] \
        [refused_by [dict replace [timed] timing {{pin a edge}}]] \
        [lmap key {pin edge output output_edge delay transition} {
            refused_by [dict replace [timed] timing [list [dict remove [arc a rise q rise] $key]]]
        }]
} -result {{brenk: brk_c2r_x1: delay of a to q "x" is not a number} {brenk: brk_c2r_x1: timing "a "b" is not a list} {brenk: brk_c2r_x1: a timing entry is not a dict} {{brenk: brk_c2r_x1: timing entry has no key pin} {brenk: brk_c2r_x1: timing entry has no key edge} {brenk: brk_c2r_x1: timing entry has no key output} {brenk: brk_c2r_x1: timing entry has no key output_edge} {brenk: brk_c2r_x1: timing entry has no key delay} {brenk: brk_c2r_x1: timing entry has no key transition}}}

test liberty-7.4 {a transition must be above zero} -body {
    lmap value {0 -0.001 1e-6} {
        set cell [timed_with timing 2 transition [lreplace [ramp 7 0.05] 6 6 [list 1 1 1 1 1 1 $value]]]
        if {[catch {refusal $cell} message]} {
            set message
        } else {
            string cat taken
        }
    }
} -result {{brenk: brk_c2r_x1: transition of rn fall to q fall holds 0, not above zero} {brenk: brk_c2r_x1: transition of rn fall to q fall holds -0.001, not above zero} taken}

test liberty-7.5 {constraints of an unknown kind, pin or edge, or given twice are refused} -body {
    list \
        [refused_by [timed_with constraints 0 constraint setup]] \
        [refused_by [timed_with constraints 0 pin q]] \
        [refused_by [timed_with constraints 0 related z]] \
        [refused_by [timed_with constraints 0 related_edge high]] \
        [refused_by [timed_with constraints 1 constraint recovery]]
} -result {{brenk: brk_c2r_x1: constraint "setup" is not recovery or removal} {brenk: brk_c2r_x1: recovery names q, which is no input} {brenk: brk_c2r_x1: recovery names z, which is no input} {brenk: brk_c2r_x1: constraint edges are rise or fall, not "rise high"} {brenk: brk_c2r_x1: recovery of rn rise against a fall is given twice}}

test liberty-7.6 {constraint tables a row or a column short or long are refused} -body {
    set table [ramp 4 0.15]
    list \
        [refused_by [timed_with constraints 0 values [lrange $table 0 2]]] \
        [refused_by [timed_with constraints 0 values [concat $table [lrange $table 0 0]]]] \
        [refused_by [timed_with constraints 1 values [lreplace $table 0 0 {1 2 3}]]] \
        [refused_by [timed_with constraints 1 values [lreplace $table 0 0 {1 2 3 4 5}]]]
} -result {{brenk: brk_c2r_x1: recovery of rn against a has 3 rows, not 4} {brenk: brk_c2r_x1: recovery of rn against a has 5 rows, not 4} {brenk: brk_c2r_x1: removal of rn against a has a row of 3 values, not 4} {brenk: brk_c2r_x1: removal of rn against a has a row of 5 values, not 4}}

test liberty-7.7 {garbled constraints are refused} -body {
    list \
        [refused_by [timed_with constraints 0 values {{1 2 3 4} {1 2 3 4} {1 2 3 4} {1 2 nan 4}}]] \
        [refused_by [dict replace [timed] constraints {{constraint recovery pin}}]] \
        [lmap key {constraint pin edge related related_edge values} {
            refused_by [dict replace [timed] constraints \
                [list [dict remove [limit recovery rn rise a fall] $key]]]
        }]
} -result {{brenk: brk_c2r_x1: recovery of rn against a "nan" is not a number} {brenk: brk_c2r_x1: a constraint entry is not a dict} {{brenk: brk_c2r_x1: constraint entry has no key constraint} {brenk: brk_c2r_x1: constraint entry has no key pin} {brenk: brk_c2r_x1: constraint entry has no key edge} {brenk: brk_c2r_x1: constraint entry has no key related} {brenk: brk_c2r_x1: constraint entry has no key related_edge} {brenk: brk_c2r_x1: constraint entry has no key values}}}

test liberty-7.8 {negative and zero limits are taken} -body {
    set text [refusal [timed_with constraints 1 values {{-0.5 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 -1e-3}}]]
    regexp -all -inline {"-0.5, 0, 0, 0"|"0, 0, 0, -0.001"} $text
} -result {{"-0.5, 0, 0, 0"} {"0, 0, 0, -0.001"}}

# Liberty keeps recovery_rising and recovery_falling of one pin pair apart
test liberty-7.9 {recovery against both edges of one related pin is taken} -body {
    set cell [timed]
    dict lappend cell constraints [limit recovery rn rise a rise]
    regexp -all -inline {timing_type : recovery_\w+} [refusal $cell]
} -result {{timing_type : recovery_falling} {timing_type : recovery_rising}}

test liberty-7.10 {a pin constrained against itself is refused} -body {
    refusal [timed_with constraints 0 related rn]
} -returnCodes error -match glob -result {brenk: brk_c2r_x1: *rn*}

# ----------------------------------------------------------------------------
# Merging into a written library
# ----------------------------------------------------------------------------

set committed [slurp [file join $root lib brenk_typ_1p20V_25C.lib]]

# A library of the given groups after the committed header
proc made {args} {
    set header [lindex [::brenk::liberty::groups $::committed committed] 0]
    set lines $header
    foreach {name body} $args {
        lappend lines "" "  cell ($name) \{" "    $body" "  \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

test liberty-8.1 {the committed library reads as the release's cells} -body {
    lindex [::brenk::liberty::groups $committed committed] 1
} -result {brk_c2_x1 brk_c2a_x1 brk_c2r_x1 brk_mutex2_x1}

test liberty-8.2 {a library merged with itself is unchanged} -body {
    expr {[::brenk::liberty::merge $committed $committed old] eq $committed}
} -result 1

test liberty-8.3 {a cell in both is replaced in place and a new one goes last} -body {
    set merged [::brenk::liberty::merge [made one {area : 1;} two {area : 2;}] \
                    [made three {area : 3;} one {area : 4;}] old]
    expr {$merged eq [made one {area : 4;} two {area : 2;} three {area : 3;}]}
} -result 1

test liberty-8.4 {the merged header is the new library's} -body {
    set old [string map {{"1ns"} {"1ps"}} [made one {area : 1;}]]
    set merged [::brenk::liberty::merge $old [made two {area : 2;}] old]
    list [regexp -all {"1ps"} $merged] [regexp -all {"1ns"} $merged]
} -result {0 1}

test liberty-8.5 {a cell differing from an old one only in case is refused} -body {
    ::brenk::liberty::merge [made one {area : 1;}] [made ONE {area : 2;}] old
} -returnCodes error -result {brenk: old holds one, which differs from ONE only in case}

test liberty-8.6 {another library is refused} -body {
    ::brenk::liberty::merge [string map {brenk_typ_1p20V_25C brenk_nokit} [made one {area : 1;}]] \
        [made two {area : 2;}] old
} -returnCodes error -result {brenk: old is library brenk_nokit, not brenk_typ_1p20V_25C}

foreach {index what text said} [list \
    7  "no line break at the end"  [string trimright [made one {area : 1;}]] \
        {old does not end with a line break} \
    8  "no closing brace"          [string range [made one {area : 1;}] 0 end-2] \
        {old does not end with the library's closing brace} \
    9  "a cell not closed"         [string map {"  \}\n\}" "\}"} [made one {area : 1;}]] \
        {old: cell one is not closed} \
    10 "a cell twice"              [made one {area : 1;} one {area : 2;}] \
        {old holds cell one twice} \
    11 "unbalanced braces"         [made one "pin (a) \{"] \
        {old: cell one has unbalanced braces} \
    12 "text between cells"        [string map {"\n\n  cell (two)" "\n  area : 3;\n  cell (two)"} \
                                        [made one {area : 1;} two {area : 2;}]] \
        {old line * is not a cell group: area : 3;} \
    13 "no library group"          [string map {"library (" "librar ("} [made one {area : 1;}]] \
        {old has no library group} \
    14 "no cell group"             [made] \
        {old has no cell group in the writer's layout} \
    15 "an empty file"             "" \
        {old has no library group} \
] {
    test liberty-8.$index "a library with $what is refused" -body {
        ::brenk::liberty::merge $text [made two {area : 2;}] old
    } -returnCodes error -match glob -result "brenk: $said"
}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
