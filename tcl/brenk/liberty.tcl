# ============================================================================
# liberty.tcl   Liberty library writer for Brenk cells
# ============================================================================

if {[info commands ::brenk::table::corner] eq ""} {
    source [file join [file dirname [file normalize [info script]]] table.tcl]
}
if {[info commands ::brenk::files::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] files.tcl]
}

namespace eval ::brenk::liberty {
    namespace export library write statetable

    # Statetable node, kept out of the port names
    variable node IQ
}

# ----------------------------------------------------------------------------
# Checks on the cell and corner dicts
# ----------------------------------------------------------------------------

proc ::brenk::liberty::fail {message} {
    return -code error -errorcode {BRENK VIEW} "brenk: $message"
}

proc ::brenk::liberty::require_dict {value what} {
    if {[catch {dict size $value}]} {
        fail "$what is not a dict"
    }
}

proc ::brenk::liberty::require_keys {value keys what} {
    foreach key $keys {
        if {![dict exists $value $key]} {
            fail "$what has no key $key"
        }
    }
}

proc ::brenk::liberty::require_list {value what} {
    if {[catch {llength $value}]} {
        fail "$what \"$value\" is not a list"
    }
}

proc ::brenk::liberty::require_name {name what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "$what \"$name\" is not a plain identifier"
    }
}

proc ::brenk::liberty::require_number {value what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        fail "$what \"$value\" is not a number"
    }
}

proc ::brenk::liberty::lookup {value key} {
    if {[dict exists $value $key]} {
        return [dict get $value $key]
    }
    return {}
}

# Returns the function of CELL with every list filled in, or fails. The
# Verilog writer shares it, so both views follow one reading of the dict.
proc ::brenk::liberty::function_of {cell} {
    variable node

    require_dict $cell "cell"
    require_keys $cell {name function} "cell dict"
    set name [dict get $cell name]
    require_name $name "cell name"
    set function [dict get $cell function]
    require_dict $function "function of $name"
    require_keys $function {kind} "function of $name"
    set kind [dict get $function kind]
    if {$kind eq "table"} {
        return [table_of $name $function]
    }
    if {$kind ne "celem"} {
        fail "$name: unknown cell kind \"$kind\""
    }
    foreach key [dict keys $function] {
        if {$key ni {kind inputs plus reset set output}} {
            fail "$name: unknown function key \"$key\""
        }
    }
    require_keys $function {kind inputs output} "function of $name"

    set inputs [dict get $function inputs]
    set plus   [lookup $function plus]
    set reset  [lookup $function reset]
    set set    [lookup $function set]
    set output [dict get $function output]
    foreach key {inputs plus reset set output} {
        require_list [set $key] "$name: $key"
    }

    set count [llength $inputs]
    if {$count < 2 || $count > 4} {
        fail "$name: a C-element takes 2 to 4 inputs, not $count"
    }
    foreach {list what} [list $reset reset $set set] {
        if {[llength $list] > 1} {
            fail "$name: $what must be one name, not \"$list\""
        }
    }
    if {[llength $output] != 1} {
        fail "$name: output must be one name, not \"$output\""
    }

    set ports [concat $inputs $reset $set $output]
    set seen {}
    foreach port $ports {
        require_name $port "$name: port"
        set folded [string tolower $port]
        if {$folded in {vdd vss} || $folded eq [string tolower $node]} {
            fail "$name: port name \"$port\" is reserved"
        }
        if {$folded in $seen} {
            fail "$name: port name \"$port\" is used twice"
        }
        lappend seen $folded
    }

    set main {}
    foreach input $inputs {
        if {$input ni $plus} {
            lappend main $input
        }
    }
    foreach input $plus {
        if {$input ni $inputs} {
            fail "$name: plus input \"$input\" is not an input"
        }
    }
    if {[llength [lsort -unique $plus]] != [llength $plus]} {
        fail "$name: plus list \"$plus\" repeats an input"
    }
    if {[llength $main] == 0} {
        fail "$name: plus list must leave at least one input out"
    }

    dict create kind celem inputs $inputs plus $plus main $main \
        reset $reset set $set output $output
}

# A cell whose family gives its statetable rows as they stand, with the
# internal node of each output
proc ::brenk::liberty::table_of {name function} {
    foreach key [dict keys $function] {
        if {$key ni {kind inputs nodes outputs rows}} {
            fail "$name: unknown function key \"$key\""
        }
    }
    require_keys $function {inputs nodes outputs rows} "function of $name"
    dict with function {}
    foreach key {inputs nodes outputs rows} {
        require_list [set $key] "$name: $key"
    }
    if {![llength $inputs] || ![llength $nodes] || ![llength $rows]} {
        fail "$name: a statetable needs inputs, nodes and rows"
    }
    if {[llength $outputs] % 2 || ![llength $outputs]} {
        fail "$name: outputs must pair each output with its node"
    }

    set seen {}
    set pins [lmap {pin node} $outputs {set pin}]
    foreach port [concat $inputs $pins $nodes] {
        require_name $port "$name: port or node"
        set folded [string tolower $port]
        if {$folded in {vdd vss}} {
            fail "$name: port name \"$port\" is reserved"
        }
        if {$folded in $seen} {
            fail "$name: name \"$port\" is used twice"
        }
        lappend seen $folded
    }
    dict for {pin node} $outputs {
        if {$node ni $nodes} {
            fail "$name: output $pin follows \"$node\", which is no node"
        }
    }

    # Rows as in Liberty: input levels, node levels and next node levels
    set count [llength $inputs]
    set width [llength $nodes]
    set parsed {}
    foreach row $rows {
        set parts [split $row :]
        if {[llength $parts] != 3} {
            fail "$name: row \"$row\" is not three groups parted by colons"
        }
        lassign [lmap part $parts {string trim $part}] levels current next
        if {[llength $levels] != $count || [llength $current] != $width
                || [llength $next] != $width} {
            fail "$name: row \"$row\" does not hold $count inputs and $width nodes"
        }
        foreach {group allowed} [list $levels {L H -} $current {L H -} $next {L H N X}] {
            foreach value $group {
                if {$value ni $allowed} {
                    fail "$name: row \"$row\" holds \"$value\" where [join $allowed {, }] may stand"
                }
            }
        }
        lappend parsed [list $levels $current $next]
    }
    overlap $name $parsed
    dict create kind table inputs $inputs nodes $nodes outputs $outputs rows $parsed
}

# Two rows that can match one input vector and state would leave the first
# match to the reader, so each pair must differ in some column where both
# hold a level
proc ::brenk::liberty::overlap {name rows} {
    foreach first $rows index [lsearch -all $rows *] {
        foreach second [lrange $rows $index+1 end] {
            set apart 0
            foreach a [concat {*}[lrange $first 0 1]] b [concat {*}[lrange $second 0 1]] {
                if {$a ne "-" && $b ne "-" && $a ne $b} {
                    set apart 1
                    break
                }
            }
            if {!$apart} {
                fail "$name: rows \"[join [lindex $first 0]] : [join [lindex $first 1]]\"\
                    and \"[join [lindex $second 0]] : [join [lindex $second 1]]\" overlap"
            }
        }
    }
}

# Output pins of a cell function, of either kind
proc ::brenk::liberty::output_pins {function} {
    if {[dict exists $function outputs]} {
        return [dict keys [dict get $function outputs]]
    }
    return [dict get $function output]
}

# Input pins in the order of the statetable columns
proc ::brenk::liberty::input_pins {function} {
    if {[dict get $function kind] eq "table"} {
        return [dict get $function inputs]
    }
    concat [dict get $function inputs] [dict get $function reset] \
        [dict get $function set]
}

proc ::brenk::liberty::check_cell {cell} {
    set function [function_of $cell]
    set name [dict get $cell name]
    require_keys $cell {area pincap} "cell dict of $name"

    set area [dict get $cell area]
    require_number $area "$name: area"
    if {$area <= 0} {
        fail "$name: area $area is not positive"
    }

    set pincap [dict get $cell pincap]
    require_dict $pincap "pincap of $name"
    set pins [input_pins $function]
    foreach pin $pins {
        if {![dict exists $pincap $pin]} {
            fail "$name: pincap has no value for input $pin"
        }
        set value [dict get $pincap $pin]
        require_number $value "$name: capacitance of $pin"
        if {$value <= 0} {
            fail "$name: capacitance of $pin is not positive"
        }
    }
    foreach pin [dict keys $pincap] {
        if {$pin ni $pins} {
            fail "$name: pincap names $pin, which is no input"
        }
    }
    if {[dict exists $cell timing]} {
        check_timing $name [dict get $cell timing] $pins [output_pins $function]
    }
    if {[dict exists $cell constraints]} {
        check_constraints $name [dict get $cell constraints] $pins
    }
    return $function
}

# Each constraint entry: recovery or removal of an input's edge against
# another input's edge, over the 4 by 4 constraint grid in ns
proc ::brenk::liberty::check_constraints {name constraints inputs} {
    set size [llength [::brenk::table::constraint]]
    require_list $constraints "$name: constraints"
    set seen {}
    foreach entry $constraints {
        require_dict $entry "$name: a constraint entry"
        require_keys $entry {constraint pin edge related related_edge values} \
            "$name: constraint entry"
        dict with entry {}
        if {$constraint ni {recovery removal}} {
            fail "$name: constraint \"$constraint\" is not recovery or removal"
        }
        foreach input [list $pin $related] {
            if {$input ni $inputs} {
                fail "$name: $constraint names $input, which is no input"
            }
        }
        if {$pin eq $related} {
            fail "$name: $constraint of $pin is against $pin itself"
        }
        if {$edge ni {rise fall} || $related_edge ni {rise fall}} {
            fail "$name: constraint edges are rise or fall, not \"$edge $related_edge\""
        }
        set key [list $constraint $pin $edge $related $related_edge]
        if {$key in $seen} {
            fail "$name: $constraint of $pin $edge against $related $related_edge\
                is given twice"
        }
        lappend seen $key
        require_list $values "$name: $constraint values"
        if {[llength $values] != $size} {
            fail "$name: $constraint of $pin against $related has [llength $values]\
                rows, not $size"
        }
        foreach row $values {
            require_list $row "$name: $constraint row"
            if {[llength $row] != $size} {
                fail "$name: $constraint of $pin against $related has a row of\
                    [llength $row] values, not $size"
            }
            foreach value $row {
                require_number $value "$name: $constraint of $pin against $related"
            }
        }
    }
}

# Each table entry: a related input, an output and their edges, with delay
# and transition tables over the whole grid in ns. An entry may stand once.
proc ::brenk::liberty::check_timing {name timing inputs outputs} {
    set rows [llength [::brenk::table::slews]]
    set columns [llength [::brenk::table::loads]]
    require_list $timing "$name: timing"
    set seen {}
    foreach entry $timing {
        require_dict $entry "$name: a timing entry"
        require_keys $entry {pin edge output output_edge delay transition} \
            "$name: timing entry"
        dict with entry {}
        if {$pin ni $inputs} {
            fail "$name: timing names $pin, which is no input"
        }
        if {$output ni $outputs} {
            fail "$name: timing names $output, which is no output"
        }
        if {$edge ni {rise fall} || $output_edge ni {rise fall}} {
            fail "$name: timing edges are rise or fall, not \"$edge $output_edge\""
        }
        set key [list $pin $edge $output $output_edge]
        if {$key in $seen} {
            fail "$name: timing gives $pin $edge to $output $output_edge twice"
        }
        lappend seen $key
        foreach table {delay transition} {
            set values [set $table]
            require_list $values "$name: $table of $pin to $output"
            if {[llength $values] != $rows} {
                fail "$name: $table of $pin $edge to $output $output_edge has\
                    [llength $values] rows, not $rows"
            }
            foreach row $values {
                require_list $row "$name: $table row of $pin to $output"
                if {[llength $row] != $columns} {
                    fail "$name: $table of $pin $edge to $output $output_edge has\
                        a row of [llength $row] values, not $columns"
                }
                foreach value $row {
                    require_number $value "$name: $table of $pin to $output"
                }
            }
        }
        foreach row $transition {
            foreach value $row {
                if {$value <= 0} {
                    fail "$name: transition of $pin $edge to $output $output_edge\
                        holds $value, not above zero"
                }
            }
        }
    }
}

proc ::brenk::liberty::check_corner {corner} {
    require_dict $corner "corner"
    require_keys $corner {name process vdd temp} "corner dict"
    set name [dict get $corner name]
    set vdd  [dict get $corner vdd]
    set temp [dict get $corner temp]
    require_number $vdd "corner $name: vdd"
    require_number $temp "corner $name: temp"
    if {![regexp {^[a-z]+$} [dict get $corner process]]} {
        fail "corner $name: process \"[dict get $corner process]\" is not a word"
    }

    # The name must state the same supply and temperature, e.g. typ_1p20V_25C
    if {![regexp {^[a-z]+_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C$} $name \
            -> volts fraction minus degrees]} {
        fail "corner name \"$name\" is not of the form typ_1p20V_25C"
    }
    set named [scan $volts.$fraction %f]
    set degrees [expr {[scan $degrees %d] * ($minus eq "m" ? -1 : 1)}]
    if {$vdd <= 0 || abs($vdd - $named) > 1e-9} {
        fail "corner $name: vdd $vdd disagrees with its name"
    }
    if {abs($temp - $degrees) > 1e-9} {
        fail "corner $name: temp $temp disagrees with its name"
    }
}

# ----------------------------------------------------------------------------
# Statetable
# ----------------------------------------------------------------------------

# One row, with "-" for every column not in LEVELS
proc ::brenk::liberty::row {columns levels next} {
    set values {}
    foreach column $columns {
        lappend values [expr {[dict exists $levels $column] ?
            [dict get $levels $column] : "-"}]
    }
    return "[join $values] : - : $next"
}

# Rows never overlap and together cover every input vector, so their order
# carries no meaning to a reader that takes the first match.
proc ::brenk::liberty::rows {function} {
    dict with function {}
    set columns [concat $inputs $reset $set]
    set rows {}

    # Reset and set
    if {$reset ne "" && $set ne ""} {
        lappend rows [row $columns [list $reset L $set H] L]
        lappend rows [row $columns [list $reset H $set L] H]
        lappend rows [row $columns [list $reset L $set L] X]
    } elseif {$reset ne ""} {
        lappend rows [row $columns [list $reset L] L]
    } elseif {$set ne ""} {
        lappend rows [row $columns [list $set L] H]
    }
    set idle {}
    foreach control [concat $reset $set] {
        dict set idle $control H
    }

    # Rise and fall
    set levels $idle
    foreach input $inputs {
        dict set levels $input H
    }
    lappend rows [row $columns $levels H]
    set levels $idle
    foreach input $main {
        dict set levels $input L
    }
    lappend rows [row $columns $levels L]

    # Hold, main inputs not all equal
    foreach {first other} {H L L H} {
        for {set split 1} {$split < [llength $main]} {incr split} {
            set levels $idle
            foreach input [lrange $main 0 $split-1] {
                dict set levels $input $first
            }
            dict set levels [lindex $main $split] $other
            lappend rows [row $columns $levels N]
        }
    }

    # Hold, main inputs high and a plus input low
    for {set split 0} {$split < [llength $plus]} {incr split} {
        set levels $idle
        foreach input $main {
            dict set levels $input H
        }
        foreach input [lrange $plus 0 $split-1] {
            dict set levels $input H
        }
        dict set levels [lindex $plus $split] L
        lappend rows [row $columns $levels N]
    }
    return $rows
}

proc ::brenk::liberty::statetable {cell} {
    set function [function_of $cell]
    if {[dict get $function kind] eq "table"} {
        return [lmap row [dict get $function rows] {
            join [lmap group $row {join $group}] " : "
        }]
    }
    rows $function
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc ::brenk::liberty::number {value} {
    format %.10g $value
}

proc ::brenk::liberty::index {values} {
    return "(\"[join $values {, }]\")"
}

# Simple attributes with their values aligned
proc ::brenk::liberty::attributes {indent pairs} {
    set width 0
    foreach {key value} $pairs {
        set width [expr {max($width, [string length $key])}]
    }
    set lines {}
    foreach {key value} $pairs {
        lappend lines [format "%s%-*s : %s;" $indent $width $key $value]
    }
    return $lines
}

proc ::brenk::liberty::header {corner} {
    set slews      [::brenk::table::slews]
    set loads      [::brenk::table::loads]
    set constraint [::brenk::table::constraint]

    set name [dict get $corner name]
    set vdd  [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set library brenk_$name

    set lines [list \
        "/* ===========================================================================" \
        "   $library.lib   Brenk cells, [dict get $corner process] process, $vdd V, $temp C" \
        "   =========================================================================== */" \
        "" \
        "/* Generated by tcl/brenk/liberty.tcl (make views) from the recipes and" \
        "   the characterisation data in build/char; edit those, not this file. */" \
        "" \
        "library ($library) \{"]

    # Units and thresholds
    lappend lines {*}[attributes "  " [list \
        delay_model                   table_lookup \
        time_unit                     {"1ns"} \
        voltage_unit                  {"1V"} \
        current_unit                  {"1uA"} \
        pulling_resistance_unit       {"1kohm"} \
        leakage_power_unit            {"1pW"} \
        input_threshold_pct_rise      50 \
        input_threshold_pct_fall      50 \
        output_threshold_pct_rise     50 \
        output_threshold_pct_fall     50 \
        slew_lower_threshold_pct_rise 20 \
        slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_rise 80 \
        slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library      1 \
        default_fanout_load           1 \
        default_max_transition        [lindex $slews end]]]
    lappend lines "  capacitive_load_unit (1,pf);"

    # Operating point
    lappend lines "" {*}[attributes "  " [list \
        nom_process     1 \
        nom_voltage     $vdd \
        nom_temperature $temp]]
    lappend lines "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);"
    lappend lines "  operating_conditions ($name) \{" {*}[attributes "    " [list \
        process     1 \
        voltage     $vdd \
        temperature $temp]] "  \}"
    lappend lines "  default_operating_conditions : $name;"

    # Table templates
    lappend lines "" \
        "  lu_table_template (CONSTRAINT_4x4) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 [index $constraint];" \
        "    index_2 [index $constraint];" \
        "  \}" \
        "  power_lut_template (POWER_7x7ds1) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 [index $slews];" \
        "    index_2 [index $loads];" \
        "  \}" \
        "  lu_table_template (TIMING_DELAY_7x7ds1) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 [index $slews];" \
        "    index_2 [index $loads];" \
        "  \}"
    return $lines
}

proc ::brenk::liberty::cell {cell function} {
    variable node

    set name [dict get $cell name]
    set pincap [dict get $cell pincap]
    set supplies [list \
        related_power_pin  {"VDD"} \
        related_ground_pin {"VSS"}]

    set lines [list "" "  cell ($name) \{" "    area : [number [dict get $cell area]];"]
    foreach {pin type} {VDD primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($pin) \{" {*}[attributes "      " [list \
            pg_type      $type \
            voltage_name "\"$pin\""]] "    \}"
    }

    # State
    set inputs [input_pins $function]
    if {[dict get $function kind] eq "table"} {
        set nodes [dict get $function nodes]
        set rows [lmap row [dict get $function rows] {
            join [lmap group $row {join $group}] " : "
        }]
        set follows [dict get $function outputs]
    } else {
        set nodes [list $node]
        set rows [rows $function]
        set follows [list [dict get $function output] $node]
    }
    set margin [string repeat " " [string length "      table : \""]]
    lappend lines "    statetable (\"$inputs\", \"[join $nodes]\") \{"
    set last [expr {[llength $rows] - 1}]
    for {set at 0} {$at <= $last} {incr at} {
        set text [lindex $rows $at]
        set text [expr {$at == 0 ? "      table : \"$text" : "$margin$text"}]
        lappend lines [expr {$at == $last ? "$text \";" : "$text ,\\"}]
    }
    lappend lines "    \}"
    foreach internal $nodes {
        lappend lines "    pin ($internal) \{" {*}[attributes "      " [list \
            direction     {"internal"} \
            internal_node "\"$internal\""]] "    \}"
    }

    # Pins
    set constraints [lookup $cell constraints]
    foreach pin $inputs {
        lappend lines "    pin ($pin) \{" {*}[attributes "      " [list \
            direction   {"input"} \
            capacitance [number [dict get $pincap $pin]] \
            {*}$supplies]]
        lappend lines {*}[constraint_groups $pin $constraints] "    \}"
    }
    set timing [lookup $cell timing]
    set loads [::brenk::table::loads]
    dict for {pin internal} $follows {
        set limits {}
        foreach entry $timing {
            if {[dict get $entry output] eq $pin} {
                set limits [list max_capacitance [number [lindex $loads end]]]
            }
        }
        lappend lines "    pin ($pin) \{" {*}[attributes "      " [list \
            direction      {"output"} \
            state_function "\"$internal\"" \
            {*}$limits \
            {*}$supplies]]
        lappend lines {*}[timing_groups $pin $inputs $timing]
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# One timing group per related input of OUTPUT, in the order of the
# inputs. The sense follows the edges: each output edge like its input's is
# positive unate, each opposite one negative unate, and a mix non-unate. A
# group with tables for one output edge only is combinational_rise or
# combinational_fall.
proc ::brenk::liberty::timing_groups {output inputs timing} {
    set lines {}
    foreach pin $inputs {
        set entries {}
        foreach entry $timing {
            if {[dict get $entry pin] eq $pin && [dict get $entry output] eq $output} {
                lappend entries $entry
            }
        }
        if {![llength $entries]} continue

        set senses {}
        set edges {}
        foreach entry $entries {
            lappend senses [expr {[dict get $entry edge] eq [dict get $entry output_edge]
                ? "positive_unate" : "negative_unate"}]
            lappend edges [dict get $entry output_edge]
        }
        set senses [lsort -unique $senses]
        set edges [lsort -unique $edges]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set type [expr {[llength $edges] == 2 ? "combinational" : "combinational_$edges"}]

        lappend lines "      timing () \{" {*}[attributes "        " [list \
            related_pin  "\"$pin\"" \
            timing_sense $sense \
            timing_type  $type]]
        foreach outputEdge {rise fall} {
            set chosen {}
            foreach entry $entries {
                if {[dict get $entry output_edge] eq $outputEdge} {
                    lappend chosen $entry
                }
            }
            if {[llength $chosen] > 1} {
                fail "$output from $pin: both input edges give a $outputEdge"
            }
            if {![llength $chosen]} continue
            set entry [lindex $chosen 0]
            lappend lines {*}[table_group cell_$outputEdge TIMING_DELAY_7x7ds1 \
                                  [dict get $entry delay]]
            lappend lines {*}[table_group ${outputEdge}_transition TIMING_DELAY_7x7ds1 \
                                  [dict get $entry transition]]
        }
        lappend lines "      \}"
    }
    return $lines
}

# Recovery and removal groups of a constrained input, in the order given.
# The group's type names the related pin's edge and its table the
# constrained pin's.
proc ::brenk::liberty::constraint_groups {pin constraints} {
    set lines {}
    foreach entry $constraints {
        if {[dict get $entry pin] ne $pin} continue
        dict with entry {}
        set related_type [expr {$related_edge eq "rise" ? "rising" : "falling"}]
        lappend lines "      timing () \{" {*}[attributes "        " [list \
            related_pin "\"$related\"" \
            timing_type ${constraint}_$related_type]]
        lappend lines {*}[table_group ${edge}_constraint CONSTRAINT_4x4 $values]
        lappend lines "      \}"
    }
    return $lines
}

proc ::brenk::liberty::table_group {group template values} {
    set indent "          "
    set lines [list "        $group ($template) \{"]
    set last [expr {[llength $values] - 1}]
    foreach row $values at [lsearch -all $values *] {
        set text "\"[join [lmap value $row {format %.6g $value}] {, }]\""
        set text [expr {$at == 0 ? "${indent}values ($text" : "$indent        $text"}]
        lappend lines [expr {$at == $last ? "$text);" : "$text, \\"}]
    }
    lappend lines "        \}"
    return $lines
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc ::brenk::liberty::library {corner cells} {
    check_corner $corner
    if {[catch {llength $cells}] || [llength $cells] == 0} {
        fail "library [dict get $corner name] has no cells"
    }
    set functions {}
    foreach cell $cells {
        set function [check_cell $cell]
        set name [dict get $cell name]
        if {[dict exists $functions $name]} {
            fail "cell $name is given twice"
        }
        dict set functions $name $function
    }

    set lines [header $corner]
    foreach cell $cells {
        lappend lines {*}[cell $cell [dict get $functions [dict get $cell name]]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Merging into a written library
# ----------------------------------------------------------------------------

# Header lines and cell groups of a library in the writer's own layout: a
# blank line and "  cell (NAME) {" open a group, "  }" closes it and "}"
# ends the library. Anything else is refused, since a group that is read
# wrongly would be carried into the merged file.
proc ::brenk::liberty::groups {text what} {
    set lines [split $text \n]
    if {[lindex $lines end] ne ""} {
        fail "$what does not end with a line break"
    }
    set lines [lrange $lines 0 end-1]
    set first [lsearch -regexp $lines {^  cell \(}]
    set library [lsearch -regexp $lines {^library \(\S+\) \{$}]
    if {$library < 0} {
        fail "$what has no library group"
    }
    if {$first < $library || [lindex $lines $first-1] ne ""} {
        fail "$what has no cell group in the writer's layout"
    }
    set header [lrange $lines 0 $first-2]
    set names {}
    set cells [dict create]
    set index [expr {$first - 1}]
    set count [llength $lines]
    while {$index < $count - 1} {
        set opening [lindex $lines $index+1]
        if {[lindex $lines $index] ne ""
                || ![regexp {^  cell \(([A-Za-z][A-Za-z0-9_]*)\) \{$} $opening -> name]} {
            fail "$what line [expr {$index + 1}] is not a cell group:\
                [string trim [lindex $lines $index]]"
        }
        if {[dict exists $cells $name]} {
            fail "$what holds cell $name twice"
        }
        set closing [lsearch -start $index+2 -exact $lines "  \}"]
        if {$closing < 0} {
            fail "$what: cell $name is not closed"
        }
        set group [lrange $lines $index+1 $closing]
        set depth 0
        foreach line $group {
            incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        }
        if {$depth != 0} {
            fail "$what: cell $name has unbalanced braces"
        }
        lappend names $name
        dict set cells $name $group
        set index [expr {$closing + 1}]
    }
    if {$index != $count - 1 || [lindex $lines $index] ne "\}"} {
        fail "$what does not end with the library's closing brace"
    }
    return [list $header $names $cells]
}

# OLD with the cells of NEW put in: a cell in both is replaced where it
# stands, a new one goes at the end, and the header is NEW's. Both must be
# the same library.
proc ::brenk::liberty::merge {old new what} {
    lassign [groups $old $what] oldHeader oldNames oldCells
    lassign [groups $new "new library"] header names cells
    set pattern {^library \((\S+)\) \{$}
    regexp $pattern [lsearch -inline -regexp $oldHeader $pattern] -> oldLibrary
    regexp $pattern [lsearch -inline -regexp $header $pattern] -> library
    if {$oldLibrary ne $library} {
        fail "$what is library $oldLibrary, not $library"
    }
    set order $oldNames
    foreach name $names {
        foreach oldName $oldNames {
            if {$oldName ne $name && [string equal -nocase $oldName $name]} {
                fail "$what holds $oldName, which differs from $name only in case"
            }
        }
        if {$name ni $order} {
            lappend order $name
        }
    }
    set lines $header
    foreach name $order {
        lappend lines ""
        if {[dict exists $cells $name]} {
            lappend lines {*}[dict get $cells $name]
        } else {
            lappend lines {*}[dict get $oldCells $name]
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The text is made before the file is opened, so a refused cell leaves no
# file behind.
proc ::brenk::liberty::write {corner cells path} {
    set text [library $corner $cells]
    if {[catch {::brenk::files::write $path $text} message]} {
        fail "cannot write $path: $message"
    }
    return $path
}
