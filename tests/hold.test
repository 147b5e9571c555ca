# ============================================================================
# hold.test   Hold bench: stored states, keeper fault and figures
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char bench.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_hold_test_[pid]]
set deck      [file join $root benches hold.sp]
set config    [file join $root signoff brenk.toml]
set patch     [file join $root tests faults c2a_keeper_dropped.patch]
set libraries [lsort [glob -directory [file join $root lib] *.lib]]
set holdLimit [spec_max $config hold.worst_pct]

set holdFigures {holds c2_shift_mv c2a_shift_mv c2r_shift_mv c2_pct c2a_pct c2r_pct
                 draw_pct drive_pct worst_pct}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case {name} {
    contents [file join $::root tests cases $name]
}

# ----------------------------------------------------------------------------
# Statetables of the committed Liberty
# ----------------------------------------------------------------------------

# The statetables over one internal node, by cell, as {inputs {pins}
# rows {{levels next} ...}}. Those are the C-elements; the mutex has two
# nodes.
proc statetables {path} {
    set tables {}
    set cell ""
    set single ""
    set table ""
    set inside 0
    foreach line [split [contents $path] "\n"] {
        if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
            set cell $name
            set single ""
        } elseif {[regexp {^\s*statetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)} $line \
                       -> inputs nodes]} {
            set pins $inputs
            set single [expr {[llength $nodes] == 1}]
            set table ""
        } elseif {[regexp {^\s*table\s*:\s*"(.*)$} $line -> rest]} {
            if {$single eq ""} {
                error "$path has a table outside a statetable: [string trim $line]"
            }
            set table $rest
            set inside 1
        } elseif {$inside} {
            append table " " [string trim $line]
        }
        if {$inside && [string match {*;} [string trim $table]]} {
            set inside 0
            if {$single} {
                dict set tables $cell [dict create inputs $pins rows [table_rows $cell $pins $table]]
            }
        }
    }
    if {![dict size $tables]} {
        error "$path has no statetable over one node"
    }
    return $tables
}

proc table_rows {cell pins text} {
    set text [string map {\\ "" \" "" ";" ""} $text]
    set rows {}
    foreach row [split $text ","] {
        set parts [split $row ":"]
        if {[llength $parts] != 3} {
            error "statetable of $cell has a row that is not three fields: [string trim $row]"
        }
        lassign $parts levels now next
        set levels [string trim $levels]
        set now [string trim $now]
        set next [string trim $next]
        if {[llength $levels] != [llength $pins]} {
            error "statetable of $cell has a row of [llength $levels] levels for [llength $pins] pins"
        }
        if {$now ne "-" || $next ni {H L N}} {
            error "statetable of $cell has a row this test does not read: [string trim $row]"
        }
        lappend rows [list $levels $next]
    }
    return $rows
}

# q after the inputs settle at LEVELS {pin 0|1 ...}, from state q
proc next_q {table levels q} {
    set found {}
    foreach row [dict get $table rows] {
        lassign $row columns next
        set match 1
        foreach pin [dict get $table inputs] column $columns {
            set level [dict get $levels $pin]
            if {($column eq "H" && $level != 1) || ($column eq "L" && $level != 0)} {
                set match 0
            }
        }
        if {$match} {
            lappend found $next
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] statetable rows match [state_name $levels $q]"
    }
    return [dict get {H 1 L 0} [string map [list N [expr {$q ? "H" : "L"}]] [lindex $found 0]]]
}

# Every vector and q in which q keeps its value, by expanding the N rows
proc stored_states {table} {
    set states {}
    foreach row [dict get $table rows] {
        lassign $row columns next
        if {$next ne "N"} continue
        set vectors [list {}]
        foreach pin [dict get $table inputs] column $columns {
            set levels [dict get {H {1} L {0} - {0 1}} $column]
            set grown {}
            foreach vector $vectors {
                foreach level $levels {
                    lappend grown [dict merge $vector [list $pin $level]]
                }
            }
            set vectors $grown
        }
        foreach vector $vectors {
            foreach q {0 1} {
                lappend states [state_name $vector $q]
            }
        }
    }
    return [lsort -unique $states]
}

proc state_name {levels q} {
    set words {}
    dict for {pin level} $levels {
        lappend words $pin=$level
    }
    join [concat $words q=$q] " "
}

# ----------------------------------------------------------------------------
# Tables of the deck
# ----------------------------------------------------------------------------

# Tables by cell, each {pin levels ...} in the deck's order
proc hold_tables {path} {
    set tables {}
    foreach line [split [contents $path] "\n"] {
        if {![regexp {^compose\s+hold_([a-z]+)_([a-z0-9]+)\s+values\s+(.*?)\s*$} $line \
                  -> pin short levels]} continue
        set cell brk_${short}_x1
        foreach level $levels {
            if {$level ni {0 1}} {
                error "table of $pin on $cell has level $level"
            }
        }
        if {[dict exists $tables $cell $pin]} {
            error "table of $pin on $cell is given twice"
        }
        dict set tables $cell $pin $levels
    }
    if {![dict size $tables]} {
        error "$path has no hold tables"
    }
    return $tables
}

# One cell's table with a row replaced
proc table_with {cell pin levels} {
    set table [dict get [hold_tables $::deck] $cell]
    dict set table $pin $levels
    return $table
}

# Everything in one cell's table that the bench relies on and that does not
# hold: the statetable's pins, a start that the inputs set alone, one pin
# change a step, q as the statetable gives it, a stored state at every odd
# step, and every stored state held
proc hold_faults {statetable table} {
    if {![dict exists $table q]} {
        return [list "no q row"]
    }
    set pins [lsearch -all -inline -not -exact [dict keys $table] q]
    if {[lsort $pins] ne [lsort [dict get $statetable inputs]]} {
        return [list "pins $pins, the statetable has [dict get $statetable inputs]"]
    }
    set length [llength [dict get $table q]]
    foreach pin $pins {
        if {[llength [dict get $table $pin]] != $length} {
            return [list "row $pin has [llength [dict get $table $pin]] levels, q has $length"]
        }
    }

    set faults {}
    set held {}
    for {set step 0} {$step < $length} {incr step} {
        set levels {}
        foreach pin [dict get $statetable inputs] {
            dict set levels $pin [lindex [dict get $table $pin] $step]
        }
        set q [lindex [dict get $table q] $step]
        if {$step == 0} {
            if {[next_q $statetable $levels 0] != $q || [next_q $statetable $levels 1] != $q} {
                lappend faults "start [state_name $levels $q] is not set by the inputs alone"
            }
        } else {
            set moved 0
            foreach pin $pins {
                if {[dict get $levels $pin] != [dict get $before $pin]} {
                    incr moved
                }
            }
            if {$moved != 1} {
                lappend faults "step $step changes $moved pins"
            }
            set wanted [next_q $statetable $levels $last]
            if {$q != $wanted} {
                lappend faults "step $step: q is $q, the statetable gives $wanted"
            }
        }
        if {$step % 2} {
            if {[next_q $statetable $levels 0] != 0 || [next_q $statetable $levels 1] != 1} {
                lappend faults "step $step holds [state_name $levels $q], which the inputs set"
            } else {
                dict set held [state_name $levels $q] 1
            }
        }
        set before $levels
        set last $q
    }

    foreach state [stored_states $statetable] {
        if {![dict exists $held $state]} {
            lappend faults "no hold of $state"
        }
    }
    return $faults
}

# Stored states of every C-element of the first Liberty file
proc stored_count {} {
    set count 0
    dict for {cell table} [statetables [lindex $::libraries 0]] {
        incr count [llength [stored_states $table]]
    }
    return $count
}

# The hold figures over the sign-off limit. A count of held states other
# than the statetables give is an error, since it means that states were
# skipped.
proc hold_over {figures} {
    if {![dict exists $figures holds]} {
        error "no figure holds"
    }
    set expected [stored_count]
    if {[dict get $figures holds] != $expected} {
        error "the deck held [dict get $figures holds] states, the statetables have $expected"
    }
    over_limits $figures [list worst_pct $::holdLimit]
}

# The net that drives the output stage, from a CDL: the gate of every
# device with q on its drain or source
proc output_gates {path} {
    set gates {}
    foreach line [split [contents $path] "\n"] {
        if {![regexp -nocase {^M\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+} $line -> drain gate source]} continue
        if {$drain eq "q" || $source eq "q"} {
            lappend gates $gate
        }
    }
    lsort -unique $gates
}

# Leak sources of the deck by cell, as their node inside the instance
proc leak_nodes {path} {
    set nodes {}
    foreach line [split [contents $path] "\n"] {
        if {[regexp -nocase {^I(\w+)\s+x(\w+)\.(\w+)\s+0\s} $line -> name short node]
                && $name eq $short} {
            dict set nodes brk_${short}_x1 $node
        }
    }
    return $nodes
}

# ----------------------------------------------------------------------------
# Stored states
# ----------------------------------------------------------------------------

test hold-1.1 {the deck holds the C-elements of each committed Liberty with their own pins} -body {
    set wrong {}
    set tables [hold_tables $deck]
    foreach library $libraries {
        set statetables [statetables $library]
        if {[lsort [dict keys $tables]] ne [lsort [dict keys $statetables]]} {
            lappend wrong "[file tail $library]: [dict keys $statetables]"
        }
    }
    list [dict map {cell table} $tables {dict keys $table}] $wrong
} -result {{brk_c2_x1 {a b q} brk_c2a_x1 {a b q} brk_c2r_x1 {a b rn q}} {}}

test hold-1.2 {every table holds every stored state of each committed statetable} -body {
    set wrong {}
    foreach library $libraries {
        dict for {cell table} [hold_tables $deck] {
            set faults [hold_faults [dict get [statetables $library] $cell] $table]
            if {[llength $faults]} {
                lappend wrong "[file tail $library] $cell: $faults"
            }
        }
    }
    set wrong
} -result {}

test hold-1.3 {the stored states come from the N rows, with the reset high} -body {
    set tables [statetables [lindex $libraries 0]]
    list [stored_states [dict get $tables brk_c2a_x1]] \
        [lsearch -all -inline -not [stored_states [dict get $tables brk_c2r_x1]] *rn=1*] \
        [stored_count]
} -result {{{a=1 b=0 q=0} {a=1 b=0 q=1}} {} 10}

test hold-1.4 {the leak source of each cell sits on the net that drives its output stage} -body {
    set nodes [leak_nodes $deck]
    set wrong {}
    dict for {cell table} [hold_tables $deck] {
        set gates [output_gates [file join $root cdl $cell.cdl]]
        if {![dict exists $nodes $cell] || $gates ne [list [dict get $nodes $cell]]} {
            lappend wrong "$cell: source on [expr {[dict exists $nodes $cell]
                ? [dict get $nodes $cell] : "nothing"}], output stage gates $gates"
        }
    }
    list $nodes $wrong
} -result {{brk_c2_x1 x brk_c2a_x1 x brk_c2r_x1 x} {}}

test hold-2.1 {a table cut before its last step misses that stored state} -body {
    set table [dict get [hold_tables $deck] brk_c2a_x1]
    hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2a_x1] \
        [dict map {pin levels} $table {lrange $levels 0 end-1}]
} -result {{no hold of a=1 b=0 q=1}}

test hold-2.2 {a q level that the statetable does not give is found} -body {
    hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2_x1] \
        [table_with brk_c2_x1 q {0 0 1 1 0 0 1 0}]
} -result {{step 7: q is 0, the statetable gives 1} {no hold of a=1 b=0 q=1}}

test hold-2.3 {a step that changes two pins is found} -body {
    hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2_x1] \
        [table_with brk_c2_x1 a {0 1 1 0 1 0 1 1}]
} -match glob -result {*{step 4 changes 2 pins}*}

test hold-2.4 {an odd step on a state that the inputs set is found} -body {
    set table [table_with brk_c2a_x1 b {0 0 1 1}]
    dict set table q {0 0 1 1}
    hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2a_x1] $table
} -result {{step 3 changes 0 pins} {step 3 holds a=1 b=1 q=1, which the inputs set} {no hold of a=1 b=0 q=1}}

test hold-2.5 {a start that the inputs do not set is found} -body {
    set table [table_with brk_c2a_x1 a {1 1 1 1}]
    lindex [hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2a_x1] $table] 0
} -result {start a=1 b=0 q=0 is not set by the inputs alone}

test hold-2.6 {a table without the reset pin is refused} -body {
    set table [dict remove [dict get [hold_tables $deck] brk_c2r_x1] rn]
    hold_faults [dict get [statetables [lindex $libraries 0]] brk_c2r_x1] $table
} -result {{pins a b, the statetable has a b rn}}

test hold-2.7 {a deck without hold tables fails} -body {
    hold_tables [file join $root benches glitch.sp]
} -returnCodes error -match glob -result {*glitch.sp has no hold tables}

test hold-2.8 {a level other than 0 or 1 fails} -setup {
    set path [write [file join $scratch level_two.sp] \
        [with_line [contents $deck] {compose hold_a_c2a *} "compose hold_a_c2a  values 0 1 1 2"]]
} -body {
    hold_tables $path
} -returnCodes error -result {table of a on brk_c2a_x1 has level 2}

test hold-2.9 {a Liberty file without a statetable fails} -setup {
    set path [write [file join $scratch nostate.lib] \
        "library (brenk) \{\n  cell (brk_c2_x1) \{\n    area : 30.8448;\n  \}\n\}\n"]
} -body {
    statetables $path
} -returnCodes error -match glob -result {*nostate.lib has no statetable over one node}

test hold-2.10 {a garbled statetable row fails} -setup {
    set path [write [file join $scratch garbled.lib] \
        [with_line [contents [lindex $libraries 0]] {*L L : - : L ,\\} \
             {               L L : - ,\\}]]
} -body {
    statetables $path
} -returnCodes error -result {statetable of brk_c2_x1 has a row that is not three fields: L L : -}

# ----------------------------------------------------------------------------
# Keeper fault in a copy
# ----------------------------------------------------------------------------

# make in the copy, as {status output}
proc make_in {copy args} {
    set status 0
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
                    make --no-print-directory -C $copy {*}$args </dev/null 2>@1} said options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $said]
        }
        set status [lindex $code 2]
    }
    return [list $status $said]
}

# The release cells built in a copy, then brk_c2a_x1 built again with the
# fault patch, on first use. Returns the two CDL texts of brk_c2a_x1.
proc keeper_build {} {
    global keeperBuild
    if {[info exists keeperBuild]} {
        return $keeperBuild
    }
    set copy [file join $::scratch project]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile brenk.tcl cells tcl} {
        file copy [file join $::root $part] $copy
    }
    set cdl [file join $copy build cells brk_c2a_x1 brk_c2a_x1.cdl]

    set start [clock milliseconds]
    lassign [make_in $copy cells] status said
    if {$status ne "0"} {
        error "make cells in the copy: $said"
    }
    set release [contents $cdl]
    if {[catch {exec patch -p1 -d $copy -i $::patch} said]} {
        error "patch: $said"
    }
    lassign [make_in $copy cell CELL=brk_c2a_x1] status said
    if {$status ne "0"} {
        error "make cell in the copy: $said"
    }
    puts [format "timing: make cells and the patched make cell CELL=brk_c2a_x1, %.1f s" \
              [expr {([clock milliseconds] - $start) / 1000.0}]]
    set keeperBuild [list $release [contents $cdl]]
    write [file join $::scratch keeper.cdl] [lindex $keeperBuild 1]
    return $keeperBuild
}

proc device_names {text} {
    lmap line [split $text "\n"] {
        if {![regexp {^(M\w+)\s} $line -> name]} continue
        set name
    }
}

test hold-3.1 {the patch drops MNq from the CDL of brk_c2a_x1 built in a copy, and only it} -body {
    lassign [keeper_build] release patched
    set committed [contents [file join $root cdl brk_c2a_x1.cdl]]
    list [expr {"MNq" in [device_names $committed]}] \
        [expr {$release eq $committed}] \
        [expr {"MNq" in [device_names $patched]}] \
        [expr {[with_line $release {MNq *}] eq $patched}]
} -result {1 1 0 1}

# ----------------------------------------------------------------------------
# Runs on the schematics
# ----------------------------------------------------------------------------

# The three cells in one netlist, each from its committed CDL unless
# replaced
proc joined {name replacements} {
    set text ""
    foreach cell {brk_c2_x1 brk_c2a_x1 brk_c2r_x1} {
        set path [file join $::root cdl $cell.cdl]
        if {[dict exists $replacements $cell]} {
            set path [dict get $replacements $cell]
        }
        append text [contents $path] "\n"
    }
    write [file join $::scratch netlists $name.cdl] $text
}

proc deck_with {name pattern replacement} {
    write [file join $::scratch decks $name.sp] \
        [with_line [contents $::deck] $pattern $replacement]
}

# Every run as the deck, the replaced cells and the corner. A failed
# keeper build leaves no keeper.cdl, and its runs then fail.
proc hold_runs {} {
    set none {}
    catch keeper_build
    set keeper [list brk_c2a_x1 [file join $::scratch keeper.cdl]]
    return [list \
        "built typ"   [list $::deck $none typ_1p20V_25C] \
        "built slow"  [list $::deck $none slow_1p08V_125C] \
        "keeper typ"  [list $::deck $keeper typ_1p20V_25C] \
        "keeper slow" [list $::deck $keeper slow_1p08V_125C] \
        "short_limit" [list [deck_with short_limit {stop after *} "stop after 500"] \
                           $none typ_1p20V_25C] \
        "off_node"    [list [deck_with off_node {Ic2a *} "Ic2a xc2a.nowhere 0 PWL(0 0 1 0)"] \
                           $none typ_1p20V_25C]]
}

# The runs in one batch of ngspice runs, on first use, with the figures
# printed for the test log
proc hold_figures {name} {
    global holdOutcomes
    if {![info exists holdOutcomes]} {
        set batch {}
        dict for {key run} [hold_runs] {
            lassign $run deckPath replacements corner
            set folder [file join $::scratch runs [string map {" " _} $key]]
            dict set batch $key [list $deckPath brk_c2_x1 \
                [joined [file tail $folder] $replacements] $corner $folder]
        }
        set started [clock milliseconds]
        set holdOutcomes [brenk::bench::run_set $batch $::holdFigures]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict for {key outcome} $holdOutcomes {
            puts [format "%-12s %s" $key [lindex $outcome 1]]
        }
        puts [format "timing: %d hold runs at once, %.1f s" [dict size $holdOutcomes] $seconds]
    }
    lassign [dict get $holdOutcomes $name] status result
    if {$status eq "error"} {
        error $result
    }
    return $result
}

test hold-4.1 {the schematics hold at the typical corner} -body {
    hold_over [hold_figures "built typ"]
} -result {}

test hold-4.2 {the schematics hold at the slow corner} -body {
    hold_over [hold_figures "built slow"]
} -result {}

test hold-4.3 {without its keeper brk_c2a_x1 misses while current is driven in, typical corner} -body {
    set figures [hold_figures "keeper typ"]
    dict with figures {}
    list [hold_over $figures] [expr {$c2a_pct > $holdLimit}] \
        [expr {$drive_pct > $holdLimit}] [expr {$draw_pct <= $holdLimit}] \
        [expr {max($c2_pct, $c2r_pct) <= $holdLimit}]
} -result {worst_pct 1 1 1 1}

test hold-4.4 {without its keeper brk_c2a_x1 misses while current is driven in, slow corner} -body {
    set figures [hold_figures "keeper slow"]
    dict with figures {}
    list [hold_over $figures] [expr {$c2a_pct > $holdLimit}] \
        [expr {$drive_pct > $holdLimit}] [expr {$draw_pct <= $holdLimit}] \
        [expr {max($c2_pct, $c2r_pct) <= $holdLimit}]
} -result {worst_pct 1 1 1 1}

# The schematics are worst in brk_c2_x1 while current is drawn, the cell
# without its keeper in brk_c2a_x1 while it is driven in, so the deck's pick
# of the worst is seen in both orders
test hold-4.5 {worst_pct is the largest cell figure and the larger half figure} -body {
    set wrong {}
    set worst {}
    foreach key {{built typ} {built slow} {keeper typ} {keeper slow}} {
        set figures [hold_figures $key]
        dict with figures {}
        if {$worst_pct != max($c2_pct, $c2a_pct, $c2r_pct)
                || $worst_pct != max($draw_pct, $drive_pct)} {
            lappend wrong $key
        }
        lappend worst [expr {$worst_pct == $c2_pct ? "c2" : $worst_pct == $c2a_pct ? "c2a" : "c2r"}] \
            [expr {$worst_pct == $draw_pct ? "draw" : "drive"}]
    }
    list $wrong $worst
} -result {{} {c2 draw c2 draw c2a drive c2a drive}}

test hold-4.6 {the source moves the state node of every cell in every held state} -body {
    set wrong {}
    foreach key {{built typ} {built slow} {keeper typ} {keeper slow}} {
        set figures [hold_figures $key]
        foreach figure {c2_shift_mv c2a_shift_mv c2r_shift_mv} {
            if {[dict get $figures $figure] < 0.1} {
                lappend wrong "$key $figure"
            }
        }
    }
    set wrong
} -result {}

test hold-4.7 {a source that misses the state node stops the bench} -body {
    hold_figures off_node
} -returnCodes error -match glob -result {ngspice, line *: Error: *leak_source_not_on_x* (log in *)}

test hold-4.8 {a transient past the point limit fails} -body {
    hold_figures short_limit
} -returnCodes error -match glob -result {ngspice, line *interrupted* (log in *)}

# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

proc hold_reading {text} {
    brenk::bench::read_log $text $::holdFigures
}

test hold-5.1 {a clean log gives every figure and holds} -body {
    set figures [hold_reading [case bench_hold.log]]
    list [dict get $figures worst_pct] [dict get $figures holds] [hold_over $figures]
} -result {0.0297681 10 {}}

test hold-5.2 {a log without worst_pct fails} -body {
    hold_reading [with_line [case bench_hold.log] {worst_pct = *}]
} -returnCodes error -result {log has no figure worst_pct}

test hold-5.3 {a worst_pct of nan fails} -body {
    hold_reading [with_line [case bench_hold.log] {worst_pct = *} "worst_pct = nan"]
} -returnCodes error -match glob -result {line * has a value that is not a number: worst_pct = nan}

test hold-5.4 {a worst_pct that no state reached fails} -body {
    hold_over [hold_reading [with_line [case bench_hold.log] {worst_pct = *} "worst_pct = -1"]]
} -returnCodes error -result {worst_pct is negative: -1}

test hold-5.5 {a log that held fewer states than the statetables give fails} -body {
    hold_over [hold_reading [with_line [case bench_hold.log] {holds = *} "holds = 9"]]
} -returnCodes error -result {the deck held 9 states, the statetables have 10}

test hold-5.6 {a transient stopped at the point limit fails} -body {
    hold_reading "tran simulation interrupted\n[case bench_hold.log]"
} -returnCodes error -result {ngspice, line 1: tran simulation interrupted}

test hold-5.7 {a source off the state node fails on ngspice's error} -body {
    hold_reading "Error: RHS \"leak_source_not_on_x\" invalid\n[case bench_hold.log]"
} -returnCodes error -match glob -result {ngspice, line 1: Error: *leak_source_not_on_x*}

test hold-5.8 {an empty log fails} -body {
    hold_reading ""
} -returnCodes error -result {log has no figure holds}

# ----------------------------------------------------------------------------
# Sign-off limit
# ----------------------------------------------------------------------------

test hold-6.1 {the limit comes from the sign-off configuration} -body {
    set holdLimit
} -result 10

test hold-6.2 {worst_pct just above 10 misses} -body {
    over_limits {worst_pct 10.01} [list worst_pct $holdLimit]
} -result worst_pct

test hold-6.3 {worst_pct of exactly 10 holds} -body {
    over_limits {worst_pct 10} [list worst_pct $holdLimit]
} -result {}

test hold-6.4 {worst_pct just below 10 holds} -body {
    over_limits {worst_pct 9.99} [list worst_pct $holdLimit]
} -result {}

test hold-6.5 {a missing figure fails} -body {
    hold_over {holds 10 c2_pct 0.1}
} -returnCodes error -result {no figure worst_pct}

# ----------------------------------------------------------------------------

# Run folders stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
