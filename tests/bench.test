# ============================================================================
# bench.test   Tests of the bench runner and the reversal bench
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

# Run folders stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
