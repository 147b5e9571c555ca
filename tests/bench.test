# ============================================================================
# bench.test   Tests of the bench runner and the own benches
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char bench.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_benchtest_[pid]]
set reversal [file join $root benches reversal.sp]

# Netlists by case
set netlists [dict create \
    select_q [file join $root tests cases reversal_select_q.cdl] \
    built    [file join $root cdl brk_c2_x1.cdl]]
set corners [brenk::table::names]

# Lower limits of the reversal rows, read from the sign-off configuration
# so that the test cannot drift from it. Only rows with a min are expected.
proc reversal_limits {path} {
    set limits {}
    set row {}
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    foreach line [concat $lines {{[[end]]}}] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line]} {
            if {[dict exists $row figure] && [string match reversal.* [dict get $row figure]]} {
                if {![dict exists $row min]} {
                    error "row [dict get $row figure] has no min"
                }
                dict set limits [string range [dict get $row figure] 9 end] [dict get $row min]
            }
            set row {}
        } elseif {[regexp {^\s*(figure|min)\s*=\s*"?([^"#\s]+)"?} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {![dict size $limits]} {
        error "$path has no reversal rows"
    }
    return $limits
}
set limits [reversal_limits [file join $root signoff brenk.toml]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    contents [file join $::root tests cases $name]
}

proc reading {text} {
    brenk::bench::read_log $text {q_low_pct q_end_pct}
}

# The figures that miss their sign-off limit, in the order of the limits.
proc shortfalls {figures} {
    set short {}
    dict for {name limit} $::limits {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        set value [dict get $figures $name]
        if {![brenk::char::is_number $value]} {
            error "$name is not a number: $value"
        }
        if {$value < $limit} {
            lappend short $name
        }
    }
    return $short
}

# Every case at every corner in one batch of ngspice runs, on first use.
# The figures are printed so that the test log keeps them.
proc figures {name corner} {
    global outcomes
    if {![info exists outcomes]} {
        set runs {}
        dict for {key netlist} $::netlists {
            foreach each $::corners {
                dict set runs "$key $each" [list $::reversal brk_c2_x1 $netlist $each \
                    [file join $::scratch $key $each]]
            }
        }
        set started [clock milliseconds]
        set outcomes [brenk::bench::run_set $runs {q_low_pct q_end_pct}]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict for {key outcome} $outcomes {
            lassign $outcome status result
            if {$status eq "ok"} {
                puts [format "%-26s q_low_pct %-10s q_end_pct %s" $key \
                    [dict get $result q_low_pct] [dict get $result q_end_pct]]
            } else {
                puts [format "%-26s %s" $key $result]
            }
        }
        puts [format "%d reversal runs in %.1f s" [dict size $runs] $seconds]
    }
    lassign [dict get $outcomes "$name $corner"] status result
    if {$status eq "error"} {
        error $result
    }
    return $result
}

# ----------------------------------------------------------------------------
# Reversal bench on brk_c2_x1
# ----------------------------------------------------------------------------

test bench-1.1 {the select from q loses the event at the typical corner} -body {
    shortfalls [figures select_q typ_1p20V_25C]
} -match glob -result {q_low_pct*}

test bench-1.2 {the select from q loses the event at the slow corner} -body {
    shortfalls [figures select_q slow_1p08V_125C]
} -match glob -result {q_low_pct*}

test bench-1.3 {the built schematic holds at the typical corner} -body {
    shortfalls [figures built typ_1p20V_25C]
} -result {}

test bench-1.4 {the built schematic holds at the slow corner} -body {
    shortfalls [figures built slow_1p08V_125C]
} -result {}

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

test bench-2.1 {a missing netlist fails} -body {
    brenk::bench::run $reversal brk_c2_x1 [file join $root tests cases missing.cdl] \
        typ_1p20V_25C [file join $scratch missing_netlist] {q_low_pct}
} -returnCodes error -match glob -result {netlist */missing.cdl cannot be read}

test bench-2.2 {a missing bench deck fails} -body {
    brenk::bench::run [file join $root benches missing.sp] brk_c2_x1 \
        [dict get $netlists built] typ_1p20V_25C [file join $scratch missing_deck] {q_low_pct}
} -returnCodes error -match glob -result {bench deck */missing.sp cannot be read}

test bench-2.3 {an unknown corner fails} -body {
    brenk::bench::run $reversal brk_c2_x1 [dict get $netlists built] nokit_1p20V_25C \
        [file join $scratch nokit] {q_low_pct}
} -returnCodes error -match glob -result {unknown corner nokit_1p20V_25C *}

test bench-2.4 {the deck is the bench with sign-off's part after its title} -body {
    set folder [file join $scratch deck]
    set path [brenk::bench::prepare $reversal brk_c2_x1 [dict get $netlists built] \
        slow_1p08V_125C $folder]
    set bench [split [contents $reversal] "\n"]
    set head [brenk::char::deck_head title [brenk::table::corner slow_1p08V_125C] \
        [file join $folder brk_c2_x1.spice]]
    set expected [list [lindex $bench 0] {*}[lrange $head 1 end] ".param vdd = 1.08" \
        {*}[lrange $bench 1 end]]
    expr {[contents $path] eq "[join $expected "\n"]\n"}
} -result 1

# A copy of the reversal bench with one line replaced, in the run folder
proc bench_with {name pattern replacement} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder bench.sp]
    set channel [open $path w]
    puts -nonewline $channel [with_line [contents $::reversal] $pattern $replacement]
    close $channel
    return $path
}

# The transient steps at most 2 ps over 12 ns, so it needs more than 6000
# points.
test bench-2.5 {a transient past the point limit fails} -body {
    brenk::bench::run [bench_with short_limit {stop after *} "stop after 6000"] \
        brk_c2_x1 [dict get $netlists built] typ_1p20V_25C \
        [file join $scratch short_limit run] {q_low_pct q_end_pct}
} -returnCodes error -match glob -result {ngspice, line *: run simulation interrupted (log in *)}

test bench-2.6 {a bench without a point limit is refused} -body {
    brenk::bench::prepare [bench_with no_limit {stop after *} "* no limit"] \
        brk_c2_x1 [dict get $netlists built] typ_1p20V_25C [file join $scratch no_limit run]
} -returnCodes error -match glob -result {bench deck */bench.sp has no "stop after N" line}

test bench-2.7 {a bench without one thread is refused} -body {
    brenk::bench::prepare [bench_with no_thread {set num_threads=1} "* threads as ngspice likes"] \
        brk_c2_x1 [dict get $netlists built] typ_1p20V_25C [file join $scratch no_thread run]
} -returnCodes error -match glob -result {bench deck */bench.sp has no "set num_threads=1" line}

# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

test bench-3.1 {a clean log gives every figure, meas results included} -body {
    reading [case bench_reversal.log]
} -result {t_rev 1.672431e-09 q_low 3.008953e-01 q_end 1.200000e+00 q_low_pct 25.0746 q_end_pct 100}

test bench-3.2 {a missing figure fails} -body {
    reading [with_line [case bench_reversal.log] {q_end_pct = *}]
} -returnCodes error -result {log has no figure q_end_pct}

test bench-3.3 {a value of nan fails} -body {
    reading [with_line [case bench_reversal.log] {q_low_pct = *} "q_low_pct = nan"]
} -returnCodes error -result {line 22 has a value that is not a number: q_low_pct = nan}

test bench-3.4 {an empty value fails} -body {
    reading [with_line [case bench_reversal.log] {q_low_pct = *} "q_low_pct = "]
} -returnCodes error -result {line 22 has a value that is not a number: q_low_pct =}

test bench-3.5 {a value with trailing garbage fails} -body {
    reading [with_line [case bench_reversal.log] {q_end_pct = *} "q_end_pct = 100x"]
} -returnCodes error -result {line 23 has a value that is not a number: q_end_pct = 100x}

test bench-3.6 {a repeated figure fails} -body {
    reading "[case bench_reversal.log]\nq_low_pct = 25.0746"
} -returnCodes error -match glob -result {line * repeats q_low_pct}

test bench-3.7 {a failed measurement fails on ngspice's error line} -body {
    reading "Error: measure  t_rev  when(WHEN) : out of interval\n[case bench_reversal.log]"
} -returnCodes error -result {ngspice, line 1: Error: measure  t_rev  when(WHEN) : out of interval}

test bench-3.8 {a failed measurement fails on the word failed alone} -body {
    reading "[case bench_reversal.log]\n meas tran t_rev when v(q)=vexprint1 rise=1 failed!"
} -returnCodes error -match glob -result {ngspice, line *: meas tran t_rev * failed!}

test bench-3.9 {a transient stopped early fails} -body {
    reading "tran simulation interrupted\n[case bench_reversal.log]"
} -returnCodes error -result {ngspice, line 1: tran simulation interrupted}

test bench-3.10 {an aborted transient fails} -body {
    reading "doAnalyses: TRAN:  Timestep too small; aborted\n[case bench_reversal.log]"
} -returnCodes error -match glob -result {ngspice, line 1: *aborted}

test bench-3.11 {an empty log fails} -body {
    reading ""
} -returnCodes error -result {log has no figure q_low_pct}

# ----------------------------------------------------------------------------
# Sign-off limits of this test
# ----------------------------------------------------------------------------

test bench-4.0 {the limits come from the sign-off configuration} -body {
    set limits
} -result {q_low_pct 15 q_end_pct 90}

test bench-4.9 {a configuration without reversal rows fails} -body {
    reversal_limits [file join $root signoff brenk.limits.toml]
} -returnCodes error -match glob -result {*brenk.limits.toml has no reversal rows}

test bench-4.11 {a reversal row without a min fails} -setup {
    file mkdir $scratch
    set path [file join $scratch nomin.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"c2_reversal_low\"\nfigure = \"reversal.q_low_pct\"\nmax = 15"
    close $channel
} -body {
    reversal_limits $path
} -returnCodes error -result {row reversal.q_low_pct has no min}

test bench-4.10 {a missing configuration fails} -body {
    reversal_limits [file join $root signoff nokit.toml]
} -returnCodes error -match glob -result {couldn't open *nokit.toml*}

test bench-4.1 {q_low_pct just below 15 misses} -body {
    shortfalls {q_low_pct 14.99 q_end_pct 95}
} -result q_low_pct

test bench-4.2 {q_low_pct just above 15 holds} -body {
    shortfalls {q_low_pct 15.01 q_end_pct 95}
} -result {}

test bench-4.3 {q_low_pct of exactly 15 holds} -body {
    shortfalls {q_low_pct 15 q_end_pct 95}
} -result {}

test bench-4.4 {q_end_pct just below 90 misses} -body {
    shortfalls {q_low_pct 20 q_end_pct 89.99}
} -result q_end_pct

test bench-4.5 {q_end_pct just above 90 holds} -body {
    shortfalls {q_low_pct 20 q_end_pct 90.01}
} -result {}

test bench-4.6 {both figures below their limits both miss, in either order} -body {
    list [shortfalls {q_low_pct 5 q_end_pct 10}] [shortfalls {q_end_pct 10 q_low_pct 5}]
} -result {{q_low_pct q_end_pct} {q_low_pct q_end_pct}}

test bench-4.7 {a missing figure fails} -body {
    shortfalls {q_low_pct 20}
} -returnCodes error -result {no figure q_end_pct}

test bench-4.8 {a figure of nan fails} -body {
    shortfalls {q_low_pct nan q_end_pct 95}
} -returnCodes error -result {q_low_pct is not a number: nan}

# ----------------------------------------------------------------------------
# Glitch and reset-current benches
# ----------------------------------------------------------------------------

set glitch       [file join $root benches glitch.sp]
set resetCurrent [file join $root benches reset_current.sp]
set config       [file join $root signoff brenk.toml]

set schematics [dict create \
    brk_c2_x1  [file join $root cdl brk_c2_x1.cdl] \
    brk_c2a_x1 [file join $root cdl brk_c2a_x1.cdl] \
    brk_c2r_x1 [file join $root cdl brk_c2r_x1.cdl]]

set glitchLimit  [spec_max $config glitch.worst_pct]
set currentLimit [spec_max $config reset_current.idd_ua]

# ----------------------------------------------------------------------------
# Walk tables of the glitch deck
# ----------------------------------------------------------------------------

# Tables by cell, each {pin levels ...} in the deck's order
proc walks {path} {
    set tables {}
    foreach line [split [contents $path] "\n"] {
        if {![regexp {^compose\s+walk_([a-z]+)_([a-z0-9]+)\s+values\s+(.*?)\s*$} $line \
                  -> pin short levels]} continue
        set cell brk_${short}_x1
        foreach level $levels {
            if {$level ni {0 1}} {
                error "walk of $pin on $cell has level $level"
            }
        }
        if {[dict exists $tables $cell $pin]} {
            error "walk of $pin on $cell is given twice"
        }
        dict set tables $cell $pin $levels
    }
    if {![dict size $tables]} {
        error "$path has no walk tables"
    }
    return $tables
}

# The ramps that the deck loops over
proc ramps {path} {
    foreach line [split [contents $path] "\n"] {
        if {[regexp {^\s*foreach\s+ramp\s+(.*?)\s*$} $line -> values]} {
            return $values
        }
    }
    error "$path has no ramp loop"
}

# q after a settled input vector, by the cell's function
proc next_q {cell levels q} {
    dict with levels {}
    switch -- $cell {
        brk_c2_x1 - brk_c2r_x1 {
            if {[info exists rn] && !$rn} {
                return 0
            }
            if {$a && $b} {
                return 1
            }
            return [expr {$a || $b ? $q : 0}]
        }
        brk_c2a_x1 {
            if {!$a} {
                return 0
            }
            return [expr {$b ? 1 : $q}]
        }
        default {
            error "no function for $cell"
        }
    }
}

proc state_name {levels q} {
    set words {}
    dict for {pin level} $levels {
        lappend words $pin=$level
    }
    join [concat $words q=$q] " "
}

# Everything in one cell's walk that the bench relies on and that does not
# hold: one pin change a step, q as the function gives it, a start that the
# inputs set alone, and every change from every held state.
proc walk_faults {cell table} {
    if {![dict exists $table q]} {
        return [list "no q row"]
    }
    set pins [lsearch -all -inline -not -exact [dict keys $table] q]
    set length [llength [dict get $table q]]
    foreach pin $pins {
        if {[llength [dict get $table $pin]] != $length} {
            return [list "row $pin has [llength [dict get $table $pin]] levels, q has $length"]
        }
    }

    set faults {}
    set made {}
    for {set step 0} {$step < $length} {incr step} {
        set levels {}
        foreach pin $pins {
            dict set levels $pin [lindex [dict get $table $pin] $step]
        }
        set q [lindex [dict get $table q] $step]
        if {$step == 0} {
            if {[next_q $cell $levels 0] != $q || [next_q $cell $levels 1] != $q} {
                lappend faults "start [state_name $levels $q] is not set by the inputs alone"
            }
        } else {
            set moved {}
            foreach pin $pins {
                if {[dict get $levels $pin] != [dict get $before $pin]} {
                    lappend moved $pin
                }
            }
            if {[llength $moved] != 1} {
                lappend faults "step $step changes [llength $moved] pins"
            } else {
                dict set made "[state_name $before $last] [lindex $moved 0]" 1
            }
            set wanted [next_q $cell $levels $last]
            if {$q != $wanted} {
                lappend faults "step $step: q is $q, the cell gives $wanted"
            }
        }
        set before $levels
        set last $q
    }

    # Every held state, and every change from it
    set count [llength $pins]
    for {set code 0} {$code < (1 << ($count + 1))} {incr code} {
        set levels {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $pins $bit] [expr {($code >> $bit) & 1}]
        }
        set q [expr {($code >> $count) & 1}]
        if {[next_q $cell $levels $q] != $q} continue
        foreach pin $pins {
            if {![dict exists $made "[state_name $levels $q] $pin"]} {
                lappend faults "from [state_name $levels $q] no change of $pin"
            }
        }
    }
    return $faults
}

# One table of a walk with its levels replaced
proc walk_with {cell pin levels} {
    set table [dict get [walks $::glitch] $cell]
    dict set table $pin $levels
    return $table
}

# One check a ramp for every step of every walk
proc glitch_checks {} {
    set steps 0
    dict for {cell table} [walks $::glitch] {
        incr steps [llength [dict get $table q]]
    }
    expr {[llength [ramps $::glitch]] * $steps}
}

# The glitch figures over the sign-off limit. A check count other than the
# walks give is an error, since it means that steps were skipped.
proc glitch_over {figures} {
    if {![dict exists $figures checks]} {
        error "no figure checks"
    }
    set expected [glitch_checks]
    if {[dict get $figures checks] != $expected} {
        error "the deck checked [dict get $figures checks] steps, the walks have $expected"
    }
    over_limits $figures [list worst_pct $::glitchLimit]
}

proc current_over {figures} {
    over_limits $figures [list idd_ua $::currentLimit]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set glitchFigures  {checks c2_pct c2a_pct c2r_pct fast_pct slow_pct worst_pct}
set currentFigures {idd_ua q_pct}

# The three cells in one netlist, each from its schematic unless a case
# replaces it
proc joined {name replacements} {
    set text ""
    dict for {cell netlist} [dict merge $::schematics $replacements] {
        append text [contents $netlist] "\n"
    }
    set path [file join $::scratch netlists $name.cdl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cases {args} {
    set replacements {}
    foreach {cell name} $args {
        dict set replacements $cell [file join $::root tests cases $name]
    }
    return $replacements
}

# A copy of the glitch deck with lines replaced, in the scratch folder
proc glitch_with {name pattern {replacement ""}} {
    set path [file join $::scratch decks $name.sp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [with_line [contents $::glitch] $pattern $replacement]
    close $channel
    return $path
}

# Every run of the glitch and reset-current decks, as the deck, the replaced
# cells and the corner of each
proc own_runs {} {
    set none {}
    set xor   [cases brk_c2_x1 glitch_xor_select.cdl]
    set rise  [cases brk_c2_x1 glitch_no_rise.cdl]
    set fight [cases brk_c2r_x1 reset_feedback_only.cdl]
    return [list \
        "glitch built typ"   [list $::glitch $none typ_1p20V_25C] \
        "glitch built slow"  [list $::glitch $none slow_1p08V_125C] \
        "glitch xor typ"     [list $::glitch $xor typ_1p20V_25C] \
        "glitch xor slow"    [list $::glitch $xor slow_1p08V_125C] \
        "glitch no_rise typ" [list $::glitch $rise typ_1p20V_25C] \
        "glitch fight slow"  [list $::glitch $fight slow_1p08V_125C] \
        "glitch no_table"    [list [glitch_with no_table {compose walk_rn_c2r *}] \
                                  $none typ_1p20V_25C] \
        "glitch short_limit" [list [glitch_with short_limit {stop after *} "stop after 1000"] \
                                  $none typ_1p20V_25C] \
        "current built typ"  [list $::resetCurrent $none typ_1p20V_25C] \
        "current built slow" [list $::resetCurrent $none slow_1p08V_125C] \
        "current fight typ"  [list $::resetCurrent $fight typ_1p20V_25C] \
        "current fight slow" [list $::resetCurrent $fight slow_1p08V_125C]]
}

# The runs of each deck in one batch of ngspice runs, on first use. The
# figures are printed so that the test log keeps them.
proc own_figures {name} {
    global ownOutcomes
    if {![info exists ownOutcomes]} {
        set batches {glitch {} current {}}
        dict for {key run} [own_runs] {
            lassign $run deck replacements corner
            set folder [file join $::scratch [string map {" " _} $key]]
            dict set batches [lindex $key 0] $key \
                [list $deck brk_c2_x1 [joined [file tail $folder] $replacements] $corner $folder]
        }
        set started [clock milliseconds]
        set ownOutcomes [dict merge \
            [brenk::bench::run_set [dict get $batches glitch] $::glitchFigures] \
            [brenk::bench::run_set [dict get $batches current] $::currentFigures]]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict for {key outcome} $ownOutcomes {
            puts [format "%-20s %s" $key [lindex $outcome 1]]
        }
        puts [format "%d own bench runs in %.1f s" [dict size $ownOutcomes] $seconds]
    }
    lassign [dict get $ownOutcomes $name] status result
    if {$status eq "error"} {
        error $result
    }
    return $result
}

# ----------------------------------------------------------------------------
# Glitch bench on the schematics
# ----------------------------------------------------------------------------

test glitch-1.1 {the schematics hold at the typical corner} -body {
    glitch_over [own_figures "glitch built typ"]
} -result {}

test glitch-1.2 {the schematics hold at the slow corner} -body {
    glitch_over [own_figures "glitch built slow"]
} -result {}

test glitch-1.3 {a select of a XOR b misses at the slow ramp alone, typical corner} -body {
    set figures [own_figures "glitch xor typ"]
    list [glitch_over $figures] \
        [expr {[dict get $figures slow_pct] > $glitchLimit}] \
        [expr {[dict get $figures fast_pct] <= $glitchLimit}]
} -result {worst_pct 1 1}

test glitch-1.4 {a select of a XOR b misses at the slow ramp alone, slow corner} -body {
    set figures [own_figures "glitch xor slow"]
    list [glitch_over $figures] \
        [expr {[dict get $figures slow_pct] > $glitchLimit}] \
        [expr {[dict get $figures fast_pct] <= $glitchLimit}]
} -result {worst_pct 1 1}

test glitch-1.5 {a q that never rises misses and does not pass as a quiet hold} -body {
    set figures [own_figures "glitch no_rise typ"]
    list [glitch_over $figures] [expr {[dict get $figures c2_pct] > 90}]
} -result {worst_pct 1}

test glitch-1.6 {a reset that only opens the feedback misses in brk_c2r_x1} -body {
    set figures [own_figures "glitch fight slow"]
    list [glitch_over $figures] \
        [expr {[dict get $figures c2r_pct] > $glitchLimit}] \
        [expr {[dict get $figures c2_pct] <= $glitchLimit}] \
        [expr {[dict get $figures c2a_pct] <= $glitchLimit}]
} -result {worst_pct 1 1 1}

# The schematics and the feedback-only reset are worst at the fast ramp and
# in brk_c2r_x1, the XOR select at the slow ramp and in brk_c2_x1, so the
# deck's pick of the worst is seen in both orders.
test glitch-1.7 {worst_pct is the largest cell figure and the larger ramp figure} -body {
    set wrong {}
    foreach key {{glitch built typ} {glitch built slow} {glitch xor typ} {glitch xor slow}
                 {glitch no_rise typ} {glitch fight slow}} {
        set figures [own_figures $key]
        dict with figures {}
        if {$worst_pct != max($c2_pct, $c2a_pct, $c2r_pct)
                || $worst_pct != max($fast_pct, $slow_pct)} {
            lappend wrong $key
        }
    }
    set wrong
} -result {}

test glitch-1.8 {a deck that lost a walk table fails on ngspice's error} -body {
    own_figures "glitch no_table"
} -returnCodes error -match glob -result {ngspice, line *: Error: *walk_rn_c2r* (log in *)}

test glitch-1.9 {a transient past the point limit fails} -body {
    own_figures "glitch short_limit"
} -returnCodes error -match glob -result {ngspice, line *interrupted* (log in *)}

# ----------------------------------------------------------------------------
# Walk tables
# ----------------------------------------------------------------------------

test glitch-2.1 {the deck walks the three cells with their own pins} -body {
    dict map {cell table} [walks $glitch] {dict keys $table}
} -result {brk_c2_x1 {a b q} brk_c2a_x1 {a b q} brk_c2r_x1 {a b rn q}}

test glitch-2.2 {every walk makes every change from every held state} -body {
    dict map {cell table} [walks $glitch] {walk_faults $cell $table}
} -result {brk_c2_x1 {} brk_c2a_x1 {} brk_c2r_x1 {}}

test glitch-2.3 {the deck ramps are 18.6 ps and 2507 ps} -body {
    ramps $glitch
} -result {18.6p 2.5074n}

test glitch-2.4 {the deck makes two checks a step} -body {
    glitch_checks
} -result 142

test glitch-2.5 {a walk cut before its last step misses that change} -body {
    set table [dict get [walks $glitch] brk_c2a_x1]
    walk_faults brk_c2a_x1 [dict map {pin levels} $table {lrange $levels 0 end-1}]
} -result {{from a=1 b=0 q=0 no change of a}} -cleanup {
    unset -nocomplain table
}

test glitch-2.6 {a q level that the function does not give is found} -body {
    walk_faults brk_c2_x1 [walk_with brk_c2_x1 q {0 0 0 1 1 1 0 0 0 0 1 1 1 1 0 0 0}]
} -match glob -result {{step 2: q is 0, the cell gives 1} {step 3: *}*}

test glitch-2.7 {a step that changes two pins is found} -body {
    walk_faults brk_c2_x1 [walk_with brk_c2_x1 b {0 1 1 0 1 1 0 1 0 1 1 1 1 0 0 0 0}]
} -match glob -result {*{step 1 changes 2 pins}*}

test glitch-2.8 {a start that the inputs do not set is found} -body {
    lindex [walk_faults brk_c2_x1 [walk_with brk_c2_x1 a {1 1 1 1 1 0 0 0 0 0 1 0 1 1 0 1 0}]] 0
} -result {start a=1 b=0 q=0 is not set by the inputs alone}

test glitch-2.9 {a reset walk that never resets from a held one misses it} -body {
    set table [walk_with brk_c2r_x1 rn [lrepeat 41 1]]
    dict set table q [lrepeat 41 0]
    lsearch -all -inline [walk_faults brk_c2r_x1 $table] {from a=1 b=1 rn=1 q=1 no change of rn}
} -result {{from a=1 b=1 rn=1 q=1 no change of rn}} -cleanup {
    unset -nocomplain table
}

test glitch-2.10 {rows of unequal length are refused} -body {
    walk_faults brk_c2_x1 [walk_with brk_c2_x1 a {0 1}]
} -result {{row a has 2 levels, q has 17}}

test glitch-2.11 {a deck without walk tables fails} -body {
    walks $reversal
} -returnCodes error -match glob -result {*reversal.sp has no walk tables}

test glitch-2.12 {a level other than 0 or 1 fails} -setup {
    set path [glitch_with level_two {compose walk_a_c2 *} \
        "compose walk_a_c2    values 0 1 1 1 1 0 0 0 0 0 1 0 1 1 0 1 2"]
} -body {
    walks $path
} -returnCodes error -result {walk of a on brk_c2_x1 has level 2}

test glitch-2.13 {a deck without a ramp loop fails} -setup {
    set path [glitch_with no_ramps {foreach ramp *} "foreach step 1 2"]
} -body {
    ramps $path
} -returnCodes error -match glob -result {*no_ramps.sp has no ramp loop}

# ----------------------------------------------------------------------------
# Glitch log
# ----------------------------------------------------------------------------

proc glitch_reading {text} {
    brenk::bench::read_log $text $::glitchFigures
}

test glitch-3.1 {a clean log gives every figure and holds} -body {
    set figures [glitch_reading [case bench_glitch.log]]
    list [dict get $figures worst_pct] [glitch_over $figures]
} -result {3.13429 {}}

test glitch-3.2 {a log without worst_pct fails} -body {
    glitch_reading [with_line [case bench_glitch.log] {worst_pct = *}]
} -returnCodes error -result {log has no figure worst_pct}

test glitch-3.3 {a worst_pct of nan fails} -body {
    glitch_reading [with_line [case bench_glitch.log] {worst_pct = *} "worst_pct = nan"]
} -returnCodes error -match glob -result {line * has a value that is not a number: worst_pct = nan}

test glitch-3.4 {a worst_pct that no step reached fails} -body {
    glitch_over [glitch_reading [with_line [case bench_glitch.log] {worst_pct = *} "worst_pct = -1"]]
} -returnCodes error -result {worst_pct is negative: -1}

test glitch-3.5 {a log that checked fewer steps than the walks fails} -body {
    glitch_over [glitch_reading [with_line [case bench_glitch.log] {checks = *} "checks = 141"]]
} -returnCodes error -result {the deck checked 141 steps, the walks have 142}

test glitch-3.6 {a log cut after the first transient fails} -body {
    set text [case bench_glitch.log]
    glitch_reading [string range $text 0 [string first "No. of Data Rows" $text]]
} -returnCodes error -result {log has no figure checks}

test glitch-3.7 {a transient stopped at the point limit fails} -body {
    glitch_reading "tran simulation interrupted\n[case bench_glitch.log]"
} -returnCodes error -result {ngspice, line 1: tran simulation interrupted}

test glitch-3.8 {an error in the control section fails} -body {
    glitch_reading "Error: RHS \"walk_rn_c2r * vsupply\" invalid\n[case bench_glitch.log]"
} -returnCodes error -match glob -result {ngspice, line 1: Error: RHS *}

test glitch-3.9 {an empty log fails} -body {
    glitch_reading ""
} -returnCodes error -result {log has no figure checks}

# ----------------------------------------------------------------------------
# Reset-current bench
# ----------------------------------------------------------------------------

test current-1.1 {the schematic of brk_c2r_x1 holds at the typical corner} -body {
    set figures [own_figures "current built typ"]
    list [current_over $figures] [expr {[dict get $figures q_pct] < 10}]
} -result {{} 1}

test current-1.2 {the schematic of brk_c2r_x1 holds at the slow corner} -body {
    set figures [own_figures "current built slow"]
    list [current_over $figures] [expr {[dict get $figures q_pct] < 10}]
} -result {{} 1}

test current-1.3 {a reset that only opens the feedback draws tens of uA, typical corner} -body {
    set figures [own_figures "current fight typ"]
    list [current_over $figures] [expr {[dict get $figures idd_ua] > 10}]
} -result {idd_ua 1}

test current-1.4 {a reset that only opens the feedback draws tens of uA, slow corner} -body {
    set figures [own_figures "current fight slow"]
    list [current_over $figures] [expr {[dict get $figures idd_ua] > 10}]
} -result {idd_ua 1}

proc current_reading {text} {
    brenk::bench::read_log $text $::currentFigures
}

test current-2.1 {a clean log gives every figure and holds} -body {
    set figures [current_reading [case bench_reset_current.log]]
    list [dict get $figures idd_ua] [current_over $figures]
} -result {0.0175302 {}}

test current-2.2 {a log without idd_ua fails} -body {
    current_reading [with_line [case bench_reset_current.log] {idd_ua = *}]
} -returnCodes error -result {log has no figure idd_ua}

test current-2.3 {an idd_ua with trailing garbage fails} -body {
    current_reading [with_line [case bench_reset_current.log] {idd_ua = *} "idd_ua = 0.0175x"]
} -returnCodes error -match glob -result {line * has a value that is not a number: idd_ua = 0.0175x}

test current-2.4 {a negative idd_ua fails} -body {
    current_over [current_reading [with_line [case bench_reset_current.log] \
        {idd_ua = *} "idd_ua = -0.0175"]]
} -returnCodes error -result {idd_ua is negative: -0.0175}

test current-2.5 {a failed measurement fails} -body {
    current_reading "Error: measure  idd  avg(AVG) : out of interval\n[case bench_reset_current.log]"
} -returnCodes error -match glob -result {ngspice, line 1: Error: measure *}

test current-2.6 {an empty log fails} -body {
    current_reading ""
} -returnCodes error -result {log has no figure idd_ua}

# ----------------------------------------------------------------------------
# Sign-off limits of the glitch and reset-current rows
# ----------------------------------------------------------------------------

test glitch-4.1 {the limits come from the sign-off configuration} -body {
    list $glitchLimit $currentLimit
} -result {10 1}

test glitch-4.2 {worst_pct just above 10 misses} -body {
    over_limits {worst_pct 10.01} [list worst_pct $glitchLimit]
} -result worst_pct

test glitch-4.3 {worst_pct just below 10 holds} -body {
    over_limits {worst_pct 9.99} [list worst_pct $glitchLimit]
} -result {}

test glitch-4.4 {worst_pct of exactly 10 holds} -body {
    over_limits {worst_pct 10} [list worst_pct $glitchLimit]
} -result {}

test glitch-4.5 {idd_ua just above 1 misses} -body {
    current_over {idd_ua 1.01}
} -result idd_ua

test glitch-4.6 {idd_ua just below 1 holds} -body {
    current_over {idd_ua 0.99}
} -result {}

test glitch-4.7 {both figures over their limits both miss, in either order} -body {
    set limits [list worst_pct $glitchLimit idd_ua $currentLimit]
    list [over_limits {worst_pct 50 idd_ua 40} $limits] [over_limits {idd_ua 40 worst_pct 50} $limits]
} -result {{worst_pct idd_ua} {worst_pct idd_ua}}

test glitch-4.8 {a missing figure fails} -body {
    current_over {q_pct 0.1}
} -returnCodes error -result {no figure idd_ua}

test glitch-4.9 {a configuration without the row fails} -body {
    spec_max [file join $root signoff brenk.limits.toml] glitch.worst_pct
} -returnCodes error -match glob -result {*brenk.limits.toml has 0 rows on glitch.worst_pct}

test glitch-4.10 {a row without a max fails} -setup {
    file mkdir $scratch
    set path [file join $scratch nomax.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"celem_glitch\"\nfigure = \"glitch.worst_pct\"\nmin = 10"
    close $channel
} -body {
    spec_max $path glitch.worst_pct
} -returnCodes error -result {row glitch.worst_pct has no max}

test glitch-4.11 {two rows on one figure fail} -setup {
    file mkdir $scratch
    set path [file join $scratch twice.toml]
    set row "\[\[spec\]\]\nfigure = \"glitch.worst_pct\"\nmax = 10"
    set channel [open $path w]
    puts $channel "$row\n$row"
    close $channel
} -body {
    spec_max $path glitch.worst_pct
} -returnCodes error -match glob -result {*twice.toml has 2 rows on glitch.worst_pct}

# ----------------------------------------------------------------------------
# Mutex bench and its second simulation
# ----------------------------------------------------------------------------

set mutexDeck    [file join $root benches mutex.sp]
set mutexSecond  [file join $root tests cases mutex_second.sp]
set mutexLimits  [file join $root signoff brenk.limits.toml]
set overlapLimit [spec_max $mutexLimits mutex.overlap_pct_vdd]
set resolveLimit [spec_max $mutexLimits mutex.resolve_ns]

proc mutex_over {figures} {
    over_limits $figures [list overlap_pct_vdd $::overlapLimit resolve_ns $::resolveLimit]
}

# A copy of the mutex deck with lines replaced, in the scratch folder
proc mutex_with {name args} {
    set text [contents $::mutexDeck]
    foreach {pattern replacement} $args {
        set text [with_line $text $pattern $replacement]
    }
    set path [file join $::scratch decks $name.sp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Every run of the mutex deck and of the second deck, as the deck, the
# netlist and the corner
proc mutex_runs {} {
    set schematic [file join $::root cdl brk_mutex2_x1.cdl]
    set cases [file join $::root tests cases]
    set noGrant [mutex_with no_grant {let threshold = *} "let threshold = 2 * vsupply" \
                     {while index lt *} "while index lt 1"]
    return [list \
        "mutex built typ"    [list $::mutexDeck $schematic typ_1p20V_25C] \
        "mutex built slow"   [list $::mutexDeck $schematic slow_1p08V_125C] \
        "mutex filter slow"  [list $::mutexDeck [file join $cases mutex_no_filter.cdl] \
                                  slow_1p08V_125C] \
        "mutex weak_g1 slow" [list $::mutexDeck [file join $cases mutex_weak_g1.cdl] \
                                  slow_1p08V_125C] \
        "mutex weak_g2 slow" [list $::mutexDeck [file join $cases mutex_weak_g2.cdl] \
                                  slow_1p08V_125C] \
        "mutex short_limit"  [list [mutex_with short_limit {*stop after *} "  stop after 500"] \
                                  $schematic typ_1p20V_25C] \
        "mutex no_grant"     [list $noGrant $schematic typ_1p20V_25C] \
        "second typ"         [list $::mutexSecond $schematic typ_1p20V_25C] \
        "second slow"        [list $::mutexSecond $schematic slow_1p08V_125C]]
}

# The runs in one batch on first use, with the figures printed for the log
proc mutex_figures {name} {
    global mutexOutcomes
    if {![info exists mutexOutcomes]} {
        set batch {}
        dict for {key run} [mutex_runs] {
            lassign $run deck netlist corner
            set folder [file join $::scratch [string map {" " _} $key]]
            dict set batch $key [list $deck brk_mutex2_x1 $netlist $corner $folder]
        }
        set started [clock milliseconds]
        set mutexOutcomes [brenk::bench::run_set $batch {}]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict for {key outcome} $mutexOutcomes {
            puts [format "%-20s %s" $key [lindex $outcome 1]]
        }
        puts [format "%d mutex runs in %.1f s" [dict size $mutexOutcomes] $seconds]
    }
    lassign [dict get $mutexOutcomes $name] status result
    if {$status eq "error"} {
        error $result
    }
    return $result
}

proc ratio {first second} {
    expr {double($first) / $second}
}

test mutex-1.1 {the limits come from the locked specification} -body {
    list $overlapLimit $resolveLimit
} -result {10 2.0}

test mutex-1.2 {the schematic holds at the typical corner} -body {
    mutex_over [mutex_figures "mutex built typ"]
} -result {}

test mutex-1.3 {the schematic holds at the slow corner} -body {
    mutex_over [mutex_figures "mutex built slow"]
} -result {}

test mutex-1.4 {the deck makes 42 runs, and each request wins some} -body {
    set figures [mutex_figures "mutex built slow"]
    list [dict get $figures runs] \
        [expr {[dict get $figures r1_wins] > 0 && [dict get $figures r1_wins] < 42}]
} -result {42 1}

test mutex-1.5 {a filter of skewed inverters misses the overlap at the slow corner} -body {
    mutex_over [mutex_figures "mutex filter slow"]
} -result overlap_pct_vdd

test mutex-1.6 {a weak g1 stage misses the resolve time in the runs r1 wins} -body {
    set figures [mutex_figures "mutex weak_g1 slow"]
    dict with figures {}
    list [mutex_over $figures] [expr {$resolve_ns == $r1_resolve_ns}] \
        [expr {$r1_resolve_ns > $r2_resolve_ns}]
} -result {resolve_ns 1 1}

test mutex-1.7 {a weak g2 stage misses the resolve time in the runs r2 wins} -body {
    set figures [mutex_figures "mutex weak_g2 slow"]
    dict with figures {}
    list [mutex_over $figures] [expr {$resolve_ns == $r2_resolve_ns}] \
        [expr {$r2_resolve_ns > $r1_resolve_ns}]
} -result {resolve_ns 1 1}

test mutex-1.8 {each figure is the larger of the two winners' figures} -body {
    set wrong {}
    foreach key {{mutex built typ} {mutex built slow} {mutex filter slow}
                 {mutex weak_g1 slow} {mutex weak_g2 slow}} {
        set figures [mutex_figures $key]
        dict with figures {}
        if {$overlap_pct_vdd != max($r1_overlap_pct, $r2_overlap_pct)
                || $resolve_ns != max($r1_resolve_ns, $r2_resolve_ns)} {
            lappend wrong $key
        }
    }
    set wrong
} -result {}

test mutex-1.9 {a transient past the point limit fails} -body {
    mutex_figures "mutex short_limit"
} -returnCodes error -match glob -result {ngspice, line *interrupted* (log in *)}

test mutex-1.10 {a run in which no grant passes 90 % of VDD fails} -body {
    mutex_figures "mutex no_grant"
} -returnCodes error -match glob -result {ngspice, line *: Error: *no_grant_passes* (log in *)}

# The second deck repeats the bench's runs at skew 20 ps and at the tie
# with r2 1 mV low, measured with meas trig and targ at a 1 ps step. The
# time from h1 at 50 % to g1 at 90 % is compared with the integral of
# C dV / I over the DC current of the output stage's P fingers.
test mutex-2.1 {the second simulation gives the bench's resolve times within 2 %} -body {
    set wrong {}
    foreach corner {typ slow} {
        set bench [mutex_figures "mutex built $corner"]
        set second [mutex_figures "second $corner"]
        foreach {figure other} {far_resolve_ns second_far_ns tie_resolve_ns second_tie_ns} {
            set ratio [ratio [dict get $bench $figure] [dict get $second $other]]
            if {abs($ratio - 1) > 0.02} {
                lappend wrong "$corner $figure [format %.3f $ratio]"
            }
        }
    }
    set wrong
} -result {}

test mutex-2.2 {the output stage takes up to 1.5 times the hand figure, never less} -body {
    set wrong {}
    foreach corner {typ slow} {
        set second [mutex_figures "second $corner"]
        set ratio [ratio [dict get $second second_stage_ns] [dict get $second hand_stage_ns]]
        if {$ratio < 1 || $ratio > 1.5} {
            lappend wrong "$corner [format %.3f $ratio]"
        }
    }
    set wrong
} -result {}

test mutex-3.1 {overlap_pct_vdd just above 10 misses} -body {
    mutex_over {overlap_pct_vdd 10.01 resolve_ns 1}
} -result overlap_pct_vdd

test mutex-3.2 {overlap_pct_vdd of exactly 10 holds} -body {
    mutex_over {overlap_pct_vdd 10 resolve_ns 1}
} -result {}

test mutex-3.3 {resolve_ns just above 2 misses} -body {
    mutex_over {overlap_pct_vdd 1 resolve_ns 2.001}
} -result resolve_ns

test mutex-3.4 {resolve_ns just below 2 holds} -body {
    mutex_over {overlap_pct_vdd 1 resolve_ns 1.999}
} -result {}

test mutex-3.5 {both figures over their limits both miss, in either order} -body {
    list [mutex_over {overlap_pct_vdd 50 resolve_ns 5}] \
        [mutex_over {resolve_ns 5 overlap_pct_vdd 50}]
} -result {{overlap_pct_vdd resolve_ns} {overlap_pct_vdd resolve_ns}}

test mutex-3.6 {a missing figure fails} -body {
    mutex_over {overlap_pct_vdd 1}
} -returnCodes error -result {no figure resolve_ns}

test mutex-3.7 {a garbled figure fails} -body {
    mutex_over {overlap_pct_vdd 1 resolve_ns 1.2ns}
} -returnCodes error -result {resolve_ns is not a number: 1.2ns}

test mutex-3.8 {a figure that no run reached fails} -body {
    mutex_over {overlap_pct_vdd -1 resolve_ns 1}
} -returnCodes error -result {overlap_pct_vdd is negative: -1}

# ----------------------------------------------------------------------------

# Run folders stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
