# ============================================================================
# lefread.test   Committed LEF read by OpenROAD beside the kit's
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char arc.tcl]
source [file join $root tcl brenk release.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_lefread_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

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

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

proc kit_lefs {} {
    set flow /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow $::env(FLOW_HOME)
    }
    set folder [file join $flow platforms ihp-sg13g2 lef]
    list [file join $folder sg13g2_tech.lef] [file join $folder sg13g2_stdcell.lef]
}

# One OpenROAD run over the LEF files, in a folder of its own. Returns
# {status lines}, where the status is the exit status or the name of the
# signal that killed it, and the lines are the whole log.
proc openroad_read {folder lefs macros} {
    set openroad [::brenk::char::program openroad]
    if {$openroad eq ""} {
        error "openroad is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder read.tcl]
    set lines {}
    foreach lef $lefs {
        lappend lines [list read_lef $lef]
    }
    foreach macro $macros {
        lappend lines [string map [list MACRO $macro] \
            {puts "brenk_macro MACRO [expr {[[ord::get_db] findMaster MACRO] ne "NULL"}]"}]
    }
    lappend lines "puts brenk_end"
    write $script "[join $lines "\n"]\n"

    set status 0
    if {[catch {exec $openroad -no_init -exit $script < /dev/null 2>@1} log options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status [lindex $code 2]}
            default     {error "openroad did not run: $log"}
        }
    }
    list $status [split $log "\n"]
}

# Warning, critical and error lines of a log, each with the LEF line that
# OpenROAD names on its own line or the lines after it
proc complaints {lines} {
    set found {}
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trimright [lindex $lines $index]]
        if {![regexp {^\s*(\[WARNING|\[ERROR|\[CRITICAL|Error)} $line]} continue
        set where ""
        for {set next $index} {$next < $count} {incr next} {
            set text [lindex $lines $next]
            if {$next > $index && ($text eq "" || [string match {\[*} $text])} break
            if {[regexp {file (\S+) at line (\d+)} $text -> file number]} {
                set where " ([file tail $file] line $number)"
                break
            }
        }
        lappend found [list $line $where]
    }
    return $found
}

# Warning and error lines of the kit's own LEFs, read once for each kit
# folder. Their text holds no run-specific number, so they are compared
# whole, message id included.
proc kit_complaints {} {
    variable kitRuns
    set lefs [kit_lefs]
    if {![info exists kitRuns] || ![dict exists $kitRuns $lefs]} {
        set folder [file join $::scratch kit[incr ::runs]]
        lassign [openroad_read $folder $lefs {}] status lines
        if {$status != 0 || [lsearch -exact $lines brenk_end] < 0} {
            set first [lindex [complaints $lines] 0 0]
            error "the kit's LEFs cannot be read: status $status\
                [expr {$first eq "" ? "and no error line" : $first}]"
        }
        dict set kitRuns $lefs [lmap complaint [complaints $lines] {lindex $complaint 0}]
    }
    dict get $kitRuns $lefs
}

# Complaints beyond those of the kit. Each kit line stands for one
# occurrence, so a kit warning that comes again is a fault.
proc unexplained {known found} {
    set faults {}
    foreach complaint $found {
        lassign $complaint line where
        set index [lsearch -exact $known $line]
        if {$index >= 0} {
            set known [lreplace $known $index $index]
            continue
        }
        lappend faults "$line$where"
    }
    return $faults
}

# Faults of one cell LEF: every warning or error line that the kit's LEFs
# alone do not give, a failed run, and a macro that was not read
proc lefread {path {macro ""}} {
    if {$macro eq ""} {
        set macro [file rootname [file tail $path]]
    }
    set known [kit_complaints]
    set folder [file join $::scratch run[incr ::runs]]
    lassign [openroad_read $folder [concat [kit_lefs] [list $path]] [list $macro]] \
        status lines

    set faults [unexplained $known [complaints $lines]]
    if {![string is integer -strict $status]} {
        lappend faults "openroad is killed by $status"
    } elseif {$status != 0} {
        lappend faults "openroad exits with status $status"
    }
    if {[lsearch -exact $lines brenk_end] < 0} {
        lappend faults "the run ends before its last line"
    } elseif {[lsearch -exact $lines "brenk_macro $macro 1"] < 0} {
        lappend faults "macro $macro is not in the database"
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test lefread-1.1 {the kit's LEFs give no warning or error line} -body {
    kit_complaints
} -result {}

test lefread-1.2 {brk_c2_x1 without NOWIREEXTENSIONATPIN is read cleanly} -body {
    lefread [write [file join $scratch 1.2 brk_c2_x1.lef] \
        [with_line [contents [file join $root lef brk_c2_x1.lef]] \
             "*NOWIREEXTENSIONATPIN*"]]
} -result {}

test lefread-1.3 {NOWIREEXTENSIONATPIN fails and its line is named} -body {
    lefread [file join $cases lefread_nowire.lef] brk_c2_x1
} -match glob -result {{\[WARNING ODB-0220\] *LEFPARS-2008*NOWIREEXTENSIONATPIN* (lefread_nowire.lef line 5)}}

test lefread-1.4 {a RECT of three numbers fails} -body {
    lefread [file join $cases lefread_garbled.lef] brk_c2_x1
} -match glob -result {{\[WARNING ODB-0219\] *LEFPARS-1*lefread_garbled.lef at line 37* (lefread_garbled.lef line 37)} {\[ERROR ODB-0292\] *} {Error: *ODB-0292} {openroad exits with status 1} {the run ends before its last line}}

test lefread-1.5 {a missing LEF fails} -body {
    lefread [file join $scratch none brk_c2_x1.lef]
} -match glob -result {{\[ERROR ORD-0001\] */none/brk_c2_x1.lef does not exist.} {Error: *ORD-0001} {openroad exits with status 1} {the run ends before its last line}}

test lefread-1.6 {a LEF that holds another macro fails} -body {
    lefread [file join $cases lefread_nowire.lef] brk_c2_x2
} -match glob -result {{\[WARNING ODB-0220\] *NOWIREEXTENSIONATPIN*} {macro brk_c2_x2 is not in the database}}

test lefread-1.7 {openroad missing from PATH fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) [file join $scratch empty]
    file mkdir $env(PATH)
} -body {
    lefread [file join $root lef brk_c2_x1.lef]
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -result {openroad is not on PATH}

test lefread-1.8 {kit LEFs that are missing fail} -setup {
    set savedFlow [array get env FLOW_HOME]
    set env(FLOW_HOME) [file join $scratch nokit]
} -body {
    lefread [file join $root lef brk_c2_x1.lef]
} -cleanup {
    unset env(FLOW_HOME)
    array set env $savedFlow
} -returnCodes error -match glob \
    -result {the kit's LEFs cannot be read: status 1 \[ERROR ORD-0001\] */nokit/platforms/ihp-sg13g2/lef/sg13g2_tech.lef does not exist.}

test lefread-1.9 {warning, critical, error and Error lines are found with their LEF line} -body {
    complaints [list {[INFO ODB-0227] LEF file: a.lef} {[WARNING ODB-0220] one} \
                    "See file /x/a.lef at line 3." "" {[ERROR ODB-0292] two} \
                    {[WARNING ODB-0220] three} {Error: read.tcl, 3 ODB-0292} \
                    "ends at line 4" {  [CRITICAL indented]}]
} -result {{{[WARNING ODB-0220] one} { (a.lef line 3)}} {{[ERROR ODB-0292] two} {}} {{[WARNING ODB-0220] three} {}} {{Error: read.tcl, 3 ODB-0292} {}} {{  [CRITICAL indented]} {}}}

test lefread-1.10 {a kit warning given once more by the cell run is a fault} -body {
    unexplained {{[WARNING ODB-0220] kit}} \
        {{{[WARNING ODB-0220] kit} {}} {{[WARNING ODB-0220] kit} { (a.lef line 3)}}}
} -result {{[WARNING ODB-0220] kit (a.lef line 3)}}

test lefread-1.11 {a kit warning given twice and then once is no fault} -body {
    unexplained {{[WARNING ODB-0220] kit} {[WARNING ODB-0220] kit}} \
        {{{[WARNING ODB-0220] kit} {}}}
} -result {}

test lefread-1.12 {the same text under another message id is a fault} -body {
    unexplained {{[WARNING ODB-0220] kit}} {{{[WARNING ODB-0221] kit} {}}}
} -result {{[WARNING ODB-0221] kit}}

# ----------------------------------------------------------------------------
# Committed LEF
# ----------------------------------------------------------------------------

set committed [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]

test lefread-2.1 {every cell of the release file has a committed LEF} -body {
    set names [lmap path $committed {file rootname [file tail $path]}]
    lmap cell [::brenk::release::cells [file join $root cells release.tcl]] {
        expr {$cell in $names ? [continue] : $cell}
    }
} -result {}

foreach path $committed {
    set cell [file rootname [file tail $path]]
    test lefread-3.$cell "lef/$cell.lef gives no warning or error line of its own" -body {
        lefread $path
    } -result {}
}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
