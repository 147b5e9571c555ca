# ============================================================================
# constraint.test   Recovery and removal search on a stand-in cell
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char constraint.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_constrainttest_[pid]]

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

# At the typical corner the set current charges s at 1.5 mV/ps and the
# keeper at 0.75 mV/ps. q crosses half VDD at s = 0.6 V, 400 ps after the
# release. A data edge x ps after the release stops the set current with s
# at 1.5x mV. Above the switching level of 0.39 V the keeper then brings s
# to 0.6 V at 800 - x ps, which is 10 % late for x = 360. Below it s
# returns to ground, but q has already passed 10 % of VDD if s went beyond
# 0.36 V, which takes 240 ps.
set nominal  400.0
set recovery 360.0
set removal  -240.0

# Results and tries may lie this far from the hand figures, ps
set tolerance 2.0

# The first two slews of the delay grid. Their ramps stay clear of each
# other at both limits, so every point has the same limit.
set grid {0.0186 0.0966}

set arc {cell constraint_standin constraint recovery pin rn edge rise related a
         related_edge fall output q output_edge rise start {a 1 b 1 rn 0}}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# The stand-in's netlist in FOLDER, with some of its parameters replaced
proc standin {folder overrides} {
    set channel [open [file join $::root tests cases constraint_standin.sp] r]
    set text [read $channel]
    close $channel
    dict for {name value} $overrides {
        if {[regsub -all -line "^\\.param $name\\s*=.*\$" $text ".param $name = $value" text] != 1} {
            error "the stand-in has no single parameter $name"
        }
    }
    set path [file join $folder constraint_standin.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The log of one deck on the 2 by 2 grid, run once per name. Settings
# replace search variables of ::brenk::constraint while the deck is written.
proc run {name constraint {overrides {}} {settings {}}} {
    if {[info exists ::logs($name)]} {
        return $::logs($name)
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    lassign [brenk::char::setup constraint_standin [standin $folder $overrides] $folder] \
        ports copy

    set savedGrid $brenk::table::constraint
    set saved {}
    foreach key [dict keys $settings] {
        dict set saved $key [set brenk::constraint::$key]
    }
    try {
        set brenk::table::constraint $::grid
        dict for {key value} $settings {
            set brenk::constraint::$key $value
        }
        set text [brenk::constraint::deck [dict replace $::arc constraint $constraint] \
                      typ_1p20V_25C $ports $copy]
    } finally {
        set brenk::table::constraint $savedGrid
        dict for {key value} $saved {
            set brenk::constraint::$key $value
        }
    }
    set deck [file join $folder arc.cir]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    lassign [dict get [brenk::char::run_decks [list $name $deck]] $name] status log
    if {$status ne "ok"} {
        error "$name: $log"
    }
    set ::logs($name) $log
    return $log
}

# The result table in ps
proc table {log} {
    lmap row [brenk::constraint::read_log $log 2] {
        lmap value $row {expr {$value * 1e3}}
    }
}

# Points of the table further than the tolerance from the hand figure
proc off {table hand} {
    set points {}
    foreach row $table {
        foreach value $row {
            if {abs($value - $hand) > $::tolerance} {
                lappend points $value
            }
        }
    }
    return $points
}

# The words after WORD of every such line. An ngspice error or a line the
# deck does not write fails.
proc lines_of {log word} {
    set lines {}
    foreach record [brenk::char::records $log] {
        lassign $record number words line
        if {[lindex $words 0] ni {brk_grid brk_nominal brk_try brk_point brk_open}} {
            error "line $number is not understood: $line"
        }
        if {[lindex $words 0] eq $word} {
            lappend lines [lrange $words 1 end]
        }
    }
    return $lines
}

# {closed ps transients} or {open transients} for one point
proc outcome {log row column} {
    foreach word {brk_point brk_open} {
        foreach line [lines_of $log $word] {
            if {[lrange $line 0 1] eq [list $row $column]} {
                if {$word eq "brk_point"} {
                    return [list closed [expr {[lindex $line 2] * 1e12}] [lindex $line 3]]
                }
                return [list open [lindex $line end]]
            }
        }
    }
    error "point $row $column has no outcome"
}

# The verdict on one separation, x ps, at the first point. A one-try search
# tries x alone. A negative x is tried second, after its mirror has passed.
proc judged {name constraint x {overrides {}}} {
    set seconds [expr {$x * 1e-12}]
    set settings [list width [expr {abs($seconds)}] tries [expr {$x < 0 ? 2 : 1}]]
    foreach line [lines_of [run $name $constraint $overrides $settings] brk_try] {
        lassign $line row column at passed
        if {$row == 0 && $column == 0 && abs($at - $seconds) < 1e-16} {
            return $passed
        }
    }
    error "$name has no try at $x ps"
}

# Whether 20 tries or more lay clear of the hand figure, and those of them
# judged on its wrong side
proc misjudged {log hand} {
    set count 0
    set wrong {}
    foreach line [lines_of $log brk_try] {
        lassign $line row column at passed
        set at [expr {$at * 1e12}]
        if {abs($at - $hand) <= $::tolerance} {
            continue
        }
        incr count
        if {$passed != ($at > $hand)} {
            lappend wrong [list $row $column $at $passed]
        }
    }
    return [list [expr {$count >= 20}] $wrong]
}

# ----------------------------------------------------------------------------
# Limits found
# ----------------------------------------------------------------------------

test constraint-1.1 {the release edge with the data input held comes at the hand figure} -body {
    set delays [lmap line [lines_of [run recovery recovery] brk_nominal] {
        expr {[lindex $line 1] * 1e12}
    }]
    list [llength $delays] [off [list $delays] $nominal]
} -result {2 {}}

test constraint-1.2 {recovery at every point lies at the hand figure} -body {
    off [table [run recovery recovery]] $recovery
} -result {}

test constraint-1.3 {removal at every point lies at the hand figure} -body {
    off [table [run removal removal]] $removal
} -result {}

test constraint-1.4 {every recovery try away from the limit is judged as by hand} -body {
    misjudged [run recovery recovery] $recovery
} -result {1 {}}

test constraint-1.5 {every removal try away from the limit is judged as by hand} -body {
    misjudged [run removal removal] $removal
} -result {1 {}}

# ----------------------------------------------------------------------------
# Pushout and glitch, a case either side
# ----------------------------------------------------------------------------

# The release edge is 9.5 % late at 362 ps and 10.5 % late at 358 ps
test constraint-2.1 {a release edge 9.5 % late passes recovery} -body {
    judged pushout_under recovery 362
} -result 1

test constraint-2.2 {a release edge 10.5 % late fails recovery} -body {
    judged pushout_over recovery 358
} -result 0

# q peaks at 9.5 % of VDD for a data edge 238 ps after the release and at
# 10.5 % for one 242 ps after it
test constraint-2.3 {q peaking at 9.5 % of VDD passes removal} -body {
    judged glitch_under removal -238
} -result 1

test constraint-2.4 {q peaking at 10.5 % of VDD fails removal} -body {
    judged glitch_over removal -242
} -result 0

# The data edge comes after q has crossed half VDD, and q ends at
# output_top of VDD
test constraint-2.5 {q ending 9.5 % below VDD passes recovery} -body {
    judged final_under recovery 600 {output_top 0.905}
} -result 1

test constraint-2.6 {q ending 10.5 % below VDD fails recovery} -body {
    judged final_over recovery 600 {output_top 0.895}
} -result 0

# ----------------------------------------------------------------------------
# Search bounds
# ----------------------------------------------------------------------------

test constraint-3.1 {a search given exactly the tries it needs closes} -body {
    lassign [outcome [run recovery recovery] 0 0] - limit count
    set result [outcome [run tries_exact recovery {} [list tries $count]] 0 0]
    list [lindex $result 0] [expr {[lindex $result 1] == $limit}]
} -result {closed 1}

test constraint-3.2 {a search given one try fewer stays open and its log fails} -body {
    lassign [outcome [run recovery recovery] 0 0] - limit count
    set log [run tries_short recovery {} [list tries [expr {$count - 1}]]]
    lassign [outcome $log 0 0] state used
    list $state [expr {$used == $count - 1}] [catch {table $log} message] $message
} -match glob -result {open 1 1 {point 0 0: the search did not close: brk_open 0 0 *}}

# With s charged 8.1 and 8.5 times as slowly the limits become 2916 ps and
# 3060 ps. q then rises between 0.55 V and 0.65 V on s, so that it ends
# within the run.
test constraint-3.3 {a recovery of 2916 ps, inside the 3 ns span, is found} -body {
    off [table [run span_inside recovery {state_cap 81e-15 output_low 0.55 output_high 0.65}]] \
        2916.0
} -result {}

test constraint-3.4 {a recovery of 3060 ps, past the span, stays open and its log fails} -body {
    table [run span_outside recovery {state_cap 85e-15 output_low 0.55 output_high 0.65}]
} -returnCodes error -match glob -result {point 0 0: the search did not close: brk_open 0 0 *}

test constraint-3.5 {a stand-in that never sets leaves every point open and its log fails} -body {
    set text [run never recovery {set_current 0}]
    set open [regexp -all -line {^brk_open } $text]
    list $open [catch {table $text} message] $message
} -match glob -result {4 1 {ngspice, line *: Error: measure  nominal  trig(TARG) : out of interval}}

# ----------------------------------------------------------------------------

# Run folders stay for a look when a test failed
set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
