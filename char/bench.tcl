# ============================================================================
# bench.tcl   Runs a sign-off bench deck on one cell netlist
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] arc.tcl]

namespace eval ::brenk::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The bench keeps its own title and body, with sign-off's part (models,
# temperature, cell netlist and vdd) in between. The bench must hold
# ngspice to one thread and a point limit itself, because sign-off runs it
# as written.
proc ::brenk::bench::prepare {bench cell netlist cornerName folder} {
    if {![file isfile $bench] || ![file readable $bench]} {
        error "bench deck $bench cannot be read"
    }
    set corner [::brenk::table::corner $cornerName]
    set channel [open $bench r]
    set body [split [string map {"\r" ""} [read $channel]] "\n"]
    close $channel
    foreach {pattern what} {
        {^\s*set\s+num_threads\s*=\s*1\s*$}  "set num_threads=1"
        {^\s*stop\s+after\s+[1-9]\d*\s*$}     "stop after N"
    } {
        if {![llength [lsearch -all -regexp $body $pattern]]} {
            error "bench deck $bench has no \"$what\" line"
        }
    }

    lassign [::brenk::char::setup $cell $netlist $folder] ports copy
    regsub {^\*\s*} [lindex $body 0] {} title
    set lines [::brenk::char::deck_head $title $corner $copy]
    lappend lines ".param vdd = [dict get $corner vdd]"
    lappend lines {*}[lrange $body 1 end]

    set deckPath [file join [file normalize $folder] [file tail $bench]]
    set channel [open $deckPath w]
    puts $channel [join $lines "\n"]
    close $channel
    return $deckPath
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Every line of the form "name = value" as a dict. The value is the first
# word after the equals sign, because ngspice adds "at= time" to min and max
# measurements.
proc ::brenk::bench::read_log {text expected} {
    set figures {}
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp -nocase $::brenk::char::errorLine $line]} {
            error "ngspice, line $lineNumber: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} continue
        if {![::brenk::char::is_number $value]} {
            error "line $lineNumber has a value that is not a number: [string trim $line]"
        }
        if {[dict exists $figures $name]} {
            error "line $lineNumber repeats $name"
        }
        dict set figures $name $value
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "log has no figure $name"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# runs is {name {bench cell netlist corner folder} ...}, all run at once.
# Returns per name {ok figures} or {error message}.
proc ::brenk::bench::run_set {runs expected} {
    set jobs {}
    set results {}
    dict for {name run} $runs {
        if {[catch {prepare {*}$run} deckPath]} {
            dict set results $name [list error $deckPath]
        } else {
            lappend jobs $name $deckPath
        }
    }
    set logs [::brenk::char::run_decks $jobs]

    set ordered {}
    dict for {name run} $runs {
        if {![dict exists $results $name]} {
            lassign [dict get $logs $name] status log
            set folder [lindex $run 4]
            if {$status eq "error"} {
                dict set results $name [list error "$log (deck in $folder)"]
            } elseif {[catch {read_log $log $expected} figures]} {
                dict set results $name [list error "$figures (log in $folder)"]
            } else {
                dict set results $name [list ok $figures]
            }
        }
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

proc ::brenk::bench::run {bench cell netlist cornerName folder expected} {
    set outcome [run_set [list run [list $bench $cell $netlist $cornerName $folder]] $expected]
    lassign [dict get $outcome run] status result
    if {$status eq "error"} {
        error $result
    }
    return $result
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::brenk::bench::main {arguments} {
    variable root
    set options [dict create \
        -deck    [file join $root benches reversal.sp] \
        -cell    brk_c2_x1 \
        -netlist "" \
        -figures {q_low_pct q_end_pct} \
        -corners [::brenk::table::names] \
        -run     /tmp/brenk_bench]
    set options [::brenk::char::parse_options $options $arguments]

    set runs {}
    foreach name [dict get $options -corners] {
        dict set runs $name [list [dict get $options -deck] [dict get $options -cell] \
            [dict get $options -netlist] $name [file join [dict get $options -run] $name]]
    }
    set failed 0
    dict for {name outcome} [run_set $runs [dict get $options -figures]] {
        lassign $outcome status result
        if {$status eq "error"} {
            puts stderr "$name: $result"
            set failed 1
            continue
        }
        foreach figure [dict get $options -figures] {
            puts [format "%-16s %-12s %s" $name $figure [dict get $result $figure]]
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::bench::main $::argv} failed]} {
        puts stderr "bench.tcl: $failed"
        exit 2
    }
    exit $failed
}
