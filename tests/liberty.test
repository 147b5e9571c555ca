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

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
