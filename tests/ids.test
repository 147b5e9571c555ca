# ============================================================================
# ids.test   Test ids distinct within and across test files
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# These are read, not run. celem.test needs Magic, and this file would
# start itself again.
set readOnly {celem.test ids.test}

# Tcl commands a listing may run. The largest file run today takes about
# 1200 and ids_busy.test about 3000.
set limit 100000

# ----------------------------------------------------------------------------
# Listing by a run
# ----------------------------------------------------------------------------

# The file runs in its own tclsh, in a child interpreter where test only
# prints its name, so no setup, body or cleanup runs while file-level code
# and loops do. An exit in the file ends the run through finish.
#
# An interpreter that the limited child creates starts with a command limit
# of zero and cannot run anything, so interp is wrapped to give each new one
# what is left of the child's own limit.
set driver {
    proc finish {{status 0}} {
        puts [list @ids end $status]
        exit 0
    }

    proc listing {path limit} {
        set child [interp create]
        set end [expr {[interp eval $child info cmdcount] + $limit}]
        interp eval $child [list namespace eval ::brenk_listing \
                                [list variable end $end]]
        interp eval $child {
            set argv {}
            set argc 0
            package require tcltest 2
            proc ::tcltest::test {name args} {
                puts [list @ids id $name]
            }

            rename ::interp ::brenk_listing::interp
            proc ::interp {args} {
                set made [uplevel 1 [list ::brenk_listing::interp {*}$args]]
                if {[lindex $args 0] eq "create"} {
                    set left [expr {$::brenk_listing::end - [info cmdcount]}]
                    ::brenk_listing::interp limit $made commands \
                        -value [expr {max($left, 0)}]
                }
                return $made
            }
        }
        interp alias $child exit {} finish
        interp limit $child commands -value $end
        if {[catch {interp eval $child [list source $path]} message]} {
            if {$message eq "command count limit exceeded"} {
                set message "stopped after $limit commands"
            }
            puts [list @ids fault $message]
            exit 0
        }
        finish
    }

    listing $path $limit
}

proc ran {path {limit ""}} {
    if {$limit eq ""} {
        set limit $::limit
    }
    set name [file tail $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "$name cannot be read"
    }

    # tclsh reads the driver from standard input and goes on after an
    # error, so every failure is reported on an @ids line
    set script "[list set path $path]\n[list set limit $limit]\n$::driver"
    if {[catch {exec [info nameofexecutable] << $script 2>@1} said options]} {
        error "$name: tclsh failed: $said"
    }

    set ids {}
    set ended ""
    foreach line [split $said "\n"] {
        if {![string match "@ids *" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$name: unparsed line \"$line\""
        }
        lassign $line - kind value
        switch -- $kind {
            id      {lappend ids $value}
            fault   {error "$name: $value"}
            end     {set ended $value}
            default {error "$name: unparsed line \"$line\""}
        }
    }
    if {$ended eq ""} {
        error "$name: the run gave no end"
    }
    if {$ended != 0} {
        error "$name: exits with status $ended"
    }
    return $ids
}

# ----------------------------------------------------------------------------
# Listing by a read
# ----------------------------------------------------------------------------

# Only the top-level test commands and the top-level foreach loops that hold
# a test are evaluated, in a safe interpreter where test records its name.
# A line that starts a test anywhere else cannot be read and fails.
proc read_ids {path {limit ""}} {
    if {$limit eq ""} {
        set limit $::limit
    }
    set name [file tail $path]
    if {[catch {open $path r} channel]} {
        error "$name cannot be read"
    }
    set lines [split [read $channel] "\n"]
    close $channel

    set starts {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*test\s} $line]} {
            lappend starts $number
        }
    }

    set child [interp create -safe]
    interp eval $child {
        set ::ids {}
        proc test {name args} {
            lappend ::ids $name
        }
    }
    interp limit $child commands \
        -value [expr {[interp eval $child info cmdcount] + $limit}]

    set covered {}
    set command ""
    set number 0
    foreach line $lines {
        incr number
        if {$command eq ""} {
            if {[regexp {^\s*(#|$)} $line]} {
                continue
            }
            set first $number
        }
        append command $line "\n"
        if {![info complete $command]} {
            continue
        }
        regexp {^\s*(\S+)} $command -> word
        set inside {}
        foreach start $starts {
            if {$start >= $first && $start <= $number} {
                lappend inside $start
            }
        }
        if {$word eq "test" || ($word eq "foreach" && [llength $inside])} {
            if {[catch {interp eval $child $command} message]} {
                interp delete $child
                if {$message eq "command count limit exceeded"} {
                    set message "stopped after $limit commands"
                }
                error "$name line $first: $message"
            }
            lappend covered {*}$inside
        }
        set command ""
    }
    if {$command ne ""} {
        interp delete $child
        error "$name line $first: the command never ends"
    }

    set ids [interp eval $child {set ::ids}]
    interp delete $child
    foreach start $starts {
        if {$start ni $covered} {
            error "$name line $start: a test outside a top-level test or\
                foreach cannot be read"
        }
    }
    return $ids
}

# ----------------------------------------------------------------------------
# Survey
# ----------------------------------------------------------------------------

# Ids of each file and the faults found, a file that cannot be listed or
# has no tests among them
proc survey {paths {read {}}} {
    set listing {}
    set faults {}
    foreach path $paths {
        set name [file tail $path]
        set reader [expr {$name in $read ? "read_ids" : "ran"}]
        if {[catch {$reader $path} ids]} {
            lappend faults "cannot list $ids"
            continue
        }
        if {![llength $ids]} {
            lappend faults "$name has no tests"
        }
        lappend listing $name $ids
    }
    return [list $listing [concat $faults [repeats $listing]]]
}

proc repeats {listing} {
    set faults {}
    set owner [dict create]
    foreach {name ids} $listing {
        foreach id $ids {
            if {![dict exists $owner $id]} {
                dict set owner $id $name
            } elseif {[dict get $owner $id] eq $name} {
                lappend faults "$id repeats in $name"
            } else {
                lappend faults "$id is in [dict get $owner $id] and $name"
            }
        }
    }
    return $faults
}

proc faults {args} {
    lindex [survey [lmap name $args {file join $::cases $name}]] 1
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

test ids-1.1 {a run lists every id in order, those of loops too} -body {
    ran [file join $cases ids_clean.test]
} -result {case-1.1 case-1.2 case-2.1 case-2.2 case-2.3}

test ids-1.2 {a run sees ids that a procedure makes} -body {
    ran [file join $cases ids_proc.test]
} -result {case-3.1 case-3.2 case-3.1}

test ids-1.3 {a run sees a loop over a file-level list} -body {
    ran [file join $cases ids_variable.test]
} -result {case-4.1 case-4.2}

test ids-1.4 {a garbled file cannot be run} -body {
    ran [file join $cases ids_garbled.test]
} -returnCodes error -match glob -result {ids_garbled.test: missing close-brace*}

test ids-1.5 {a file that fails part way cannot be run} -body {
    ran [file join $cases ids_broken.test]
} -returnCodes error -result {ids_broken.test: broken file}

test ids-1.6 {a file that needs Magic exits with an error when run} -body {
    ran [file join $root tests celem.test]
} -returnCodes error -result {celem.test: exits with status 1}

test ids-1.7 {a missing file cannot be run} -body {
    ran [file join $cases ids_none.test]
} -returnCodes error -result {ids_none.test cannot be read}

test ids-1.8 {a run that is killed cannot be listed} -body {
    ran [file join $cases ids_killed.test]
} -returnCodes error -match glob -result {ids_killed.test: tclsh failed: *}

test ids-1.9 {a run of about 3000 commands passes a limit of 30000} -body {
    ran [file join $cases ids_busy.test] 30000
} -result {case-5.1}

test ids-1.10 {a run of about 3000 commands is stopped at a limit of 300} -body {
    ran [file join $cases ids_busy.test] 300
} -returnCodes error -result {ids_busy.test: stopped after 300 commands}

test ids-1.11 {a child interpreter of about 3000 commands passes a limit of 30000} -body {
    ran [file join $cases ids_child.test] 30000
} -result {case-8.1}

test ids-1.12 {a child interpreter of about 3000 commands is stopped at a limit of 300} -body {
    ran [file join $cases ids_child.test] 300
} -returnCodes error -result {ids_child.test: stopped after 300 commands}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

test ids-2.1 {a read lists the same ids as a run} -body {
    read_ids [file join $cases ids_clean.test]
} -result {case-1.1 case-1.2 case-2.1 case-2.2 case-2.3}

test ids-2.2 {a read expands a loop that repeats an id} -body {
    read_ids [file join $cases ids_loop.test]
} -result {case-2.2 case-2.1 case-2.2 case-2.3}

test ids-2.3 {a garbled file cannot be read} -body {
    read_ids [file join $cases ids_garbled.test]
} -returnCodes error -result {ids_garbled.test line 10: the command never ends}

test ids-2.4 {a test inside a procedure cannot be read} -body {
    read_ids [file join $cases ids_proc.test]
} -returnCodes error -match glob -result {ids_proc.test line 10: a test outside*}

test ids-2.5 {a loop over a file-level list cannot be read} -body {
    read_ids [file join $cases ids_variable.test]
} -returnCodes error -result {ids_variable.test line 10: can't read "indices": no such variable}

test ids-2.6 {a missing file cannot be read} -body {
    read_ids [file join $cases ids_none.test]
} -returnCodes error -result {ids_none.test cannot be read}

test ids-2.7 {a read of about 3000 commands passes a limit of 30000} -body {
    read_ids [file join $cases ids_busy.test] 30000
} -result {case-5.1}

test ids-2.8 {a read of about 3000 commands is stopped at a limit of 300} -body {
    read_ids [file join $cases ids_busy.test] 300
} -returnCodes error -result {ids_busy.test line 8: stopped after 300 commands}

# ----------------------------------------------------------------------------
# Survey
# ----------------------------------------------------------------------------

test ids-3.1 {files with distinct ids have no fault} -body {
    faults ids_clean.test ids_variable.test ids_busy.test
} -result {}

test ids-3.2 {a literal id written twice is a fault} -body {
    faults ids_literal.test
} -result {{case-1.1 repeats in ids_literal.test}}

test ids-3.3 {an id that a loop makes again is a fault} -body {
    faults ids_loop.test
} -result {{case-2.2 repeats in ids_loop.test}}

test ids-3.4 {an id that a procedure makes twice is a fault} -body {
    faults ids_proc.test
} -result {{case-3.1 repeats in ids_proc.test}}

test ids-3.5 {an id in two files is a fault, in either order} -body {
    list [faults ids_clean.test ids_twin.test] [faults ids_twin.test ids_clean.test]
} -result {{{case-1.2 is in ids_clean.test and ids_twin.test}} {{case-1.2 is in ids_twin.test and ids_clean.test}}}

test ids-3.6 {a garbled file is a fault} -body {
    faults ids_clean.test ids_garbled.test
} -match glob -result {{cannot list ids_garbled.test: missing close-brace*}}

test ids-3.7 {a file with no tests is a fault} -body {
    faults ids_empty.test
} -result {{ids_empty.test has no tests}}

test ids-3.8 {a file read rather than run is read} -body {
    survey [list [file join $cases ids_loop.test] [file join $cases ids_proc.test]] \
        {ids_loop.test ids_proc.test}
} -match glob -result {{ids_loop.test {case-2.2 case-2.1 case-2.2 case-2.3}} {{cannot list ids_proc.test line 10: a test outside*} {case-2.2 repeats in ids_loop.test}}}

# ----------------------------------------------------------------------------
# Test files of the project
# ----------------------------------------------------------------------------

test ids-4.1 {every test file is listed and its ids are distinct} -body {
    lassign [survey [lsort [glob -directory [file join $root tests] *.test]] \
                 $readOnly] listing faults
    foreach {name ids} $listing {
        set how [expr {$name in $readOnly ? "read" : "run"}]
        puts [format "%-18s %4d ids, %s" $name [llength $ids] $how]
    }
    list [expr {"ids.test" in [dict keys $listing]}] \
        [expr {"celem.test" in [dict keys $listing]}] $faults
} -result {1 1 {}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
