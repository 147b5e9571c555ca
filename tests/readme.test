# ============================================================================
# readme.test   README cell table against the release and pending list
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl pending.tcl]
source [file join $root tests ports.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_readme_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set readme  [file join $root README.md]
set release [file join $root cells release.tcl]
set pending [file join $root signoff pending]
set cdl     [file join $root cdl]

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
# README table
# ----------------------------------------------------------------------------

set states {built {not built yet}}

# Rows {cell function ports state} of the first table in the Cells section
proc table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "README $path cannot be read"
    }
    set lines [split [contents $path] "\n"]

    set start [lsearch -regexp $lines {^## \d+\. Cells$}]
    if {$start < 0} {
        error "README $path has no Cells section"
    }
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {^#{1,2} }]
    if {$end < 0} {
        set end [llength $lines]
    }

    set first [lsearch -start $start -regexp [lrange $lines 0 [expr {$end - 1}]] {^\|}]
    if {$first < 0} {
        error "the Cells section of $path has no table"
    }
    set cells [lmap cell [split [string trim [lindex $lines $first]] |] {string trim $cell}]
    if {$cells ne {{} Cell Function Ports Built {}}} {
        error "README line [expr {$first + 1}]: the table header is not Cell, Function, Ports, Built"
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|){4}$} [string trim [lindex $lines $first+1]]]} {
        error "README line [expr {$first + 2}]: the header has no rule line below it"
    }

    set rows {}
    for {set index [expr {$first + 2}]} {$index < $end} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {![string match |* $line]} break
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] != 6 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "README line [expr {$index + 1}]: the row does not have four cells"
        }
        lappend rows [lrange $cells 1 4]
    }
    if {![llength $rows]} {
        error "the Cells table of $path has no rows"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

# Number of planned rows of each cell that has any
proc planned {path} {
    set text [::brenk::pending::read_text $path "pending list"]
    set patterns [lmap key $::brenk::pending::plannedKeys {
        set quoted [regsub -all {[][{}()*+?.\\^$|]} $key {\\&}]
        string cat ^ [string map {<cell> ([A-Za-z][A-Za-z0-9_]*)} $quoted] \$
    }]
    set counts [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        foreach pattern $patterns {
            if {[regexp $pattern $key -> cell]} {
                dict incr counts $cell
            }
        }
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

proc readme_faults {readmePath releasePath pendingPath cdlFolder} {
    set rows [table $readmePath]
    set built [::brenk::release::cells $releasePath]
    set counts [planned $pendingPath]
    set needed [llength $::brenk::pending::plannedKeys]
    set faults {}

    # What each cell should be
    set expected [dict create]
    dict for {cell count} $counts {
        if {$count != $needed} {
            lappend faults "signoff/pending has $count of the $needed planned rows of $cell"
        }
        if {$cell in $built} {
            lappend faults "$cell is built, but signoff/pending still plans it"
        }
        dict set expected $cell "not built yet"
    }
    foreach cell $built {
        dict set expected $cell built
    }

    # What the table says
    set listed [dict create]
    foreach row $rows {
        lassign $row cell function ports state
        if {[dict exists $listed $cell]} {
            lappend faults "the table lists $cell twice"
            continue
        }
        dict set listed $cell $state
        if {$state ni $::states} {
            lappend faults "the table marks $cell \"$state\", which is neither\
                \"built\" nor \"not built yet\""
        }
        if {![dict exists $expected $cell]} {
            lappend faults "the table lists $cell, which the release file does not\
                build and signoff/pending does not plan"
            continue
        }
        set want [dict get $expected $cell]
        if {$state in $::states && $state ne $want} {
            lappend faults "the table marks $cell \"$state\", but it is \"$want\""
        }
        if {$want eq "built"} {
            if {[catch {::brenk::ports::cdl_signals \
                            [file join $cdlFolder $cell.cdl] $cell} signals]} {
                lappend faults $signals
            } elseif {$ports ne $signals} {
                lappend faults "the table gives $cell the ports ($ports) and its\
                    CDL has ($signals)"
            }
        }
    }
    dict for {cell want} $expected {
        if {![dict exists $listed $cell]} {
            lappend faults "the table has no row for $cell, which is \"$want\""
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Copies with one change
# ----------------------------------------------------------------------------

# The committed README with the row of a cell rewritten by a script that
# gets the row's cells as the list variable row, or dropped for an empty one
proc readme_with {name cell script} {
    set lines {}
    foreach line [split [contents $::readme] "\n"] {
        if {[regexp "^\\| $cell\\s+\\|" $line]} {
            if {$script eq ""} continue
            set row [lrange [split $line |] 1 end-1]
            eval $script
            set line "|[join $row |]|"
        }
        lappend lines $line
    }
    write [file join $::scratch $name.md] [join $lines "\n"]
}

proc mark {name cell state} {
    readme_with $name $cell [list lset row 3 " $state "]
}

# A pending list written from the hand-written rows and a case release file
proc pending_for {name release} {
    write [file join $::scratch $name.pending] \
        [::brenk::pending::generate $::root signoff/pending.in tests/cases/$release]
}

# The committed CDL folder with a brk_c2_x2 made from brk_c2_x1
proc cdl_with_c2_x2 {name} {
    set folder [file join $::scratch $name.cdl]
    file mkdir $folder
    foreach path [glob -directory $::cdl *.cdl] {
        file copy -force $path $folder
    }
    write [file join $folder brk_c2_x2.cdl] \
        [string map {brk_c2_x1 brk_c2_x2} [contents [file join $::cdl brk_c2_x1.cdl]]]
    return $folder
}

proc faults {args} {
    set values [dict merge [dict create readme $::readme release $::release \
                                pending $::pending cdl $::cdl] $args]
    readme_faults [dict get $values readme] [dict get $values release] \
        [dict get $values pending] [dict get $values cdl]
}

# ----------------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------------

test readme-1.1 {the committed README agrees with the release and pending list} -body {
    faults
} -result {}

test readme-1.2 {the table lists the nine cells of the first release} -body {
    lmap row [table $readme] {list [lindex $row 0] [lindex $row 3]}
} -result {{brk_c2_x1 built} {brk_c2_x2 {not built yet}} {brk_c2a_x1 built} {brk_c2r_x1 built} {brk_c2s_x1 {not built yet}} {brk_c3_x1 {not built yet}} {brk_mutex2_x1 built} {brk_hsctl_x1 {not built yet}} {brk_c2bn_x4 {not built yet}}}

test readme-1.3 {the committed pending list plans five cells in full} -body {
    planned $pending
} -result {brk_c2_x2 10 brk_c2s_x1 10 brk_c3_x1 10 brk_hsctl_x1 10 brk_c2bn_x4 10}

# ----------------------------------------------------------------------------
# Built state
# ----------------------------------------------------------------------------

test readme-2.1 {a built cell marked not built yet fails} -body {
    faults readme [mark 2.1 brk_c2_x1 "not built yet"]
} -result {{the table marks brk_c2_x1 "not built yet", but it is "built"}}

test readme-2.2 {a cell not built yet marked built fails} -body {
    faults readme [mark 2.2 brk_c2_x2 built]
} -result {{the table marks brk_c2_x2 "built", but it is "not built yet"}}

test readme-2.3 {a cell added to the release file without a README change fails} -body {
    faults release [file join $cases readme_release.tcl] \
        pending [pending_for 2.3 readme_release.tcl] cdl [cdl_with_c2_x2 2.3]
} -result {{the table marks brk_c2_x2 "not built yet", but it is "built"}}

test readme-2.4 {a cell added to the release file with the README marked passes} -body {
    faults readme [mark 2.4 brk_c2_x2 built] release [file join $cases readme_release.tcl] \
        pending [pending_for 2.4 readme_release.tcl] cdl [cdl_with_c2_x2 2.4]
} -result {}

test readme-2.5 {a built cell without a committed CDL fails} -body {
    faults readme [mark 2.5 brk_c2_x2 built] release [file join $cases readme_release.tcl] \
        pending [pending_for 2.5 readme_release.tcl]
} -match glob -result {{CDL file */cdl/brk_c2_x2.cdl cannot be read}}

test readme-2.6 {a cell built while signoff/pending still plans it fails} -body {
    faults readme [mark 2.6 brk_c2_x2 built] release [file join $cases readme_release.tcl]
} -match glob -result {{brk_c2_x2 is built, but signoff/pending still plans it} {CDL file */brk_c2_x2.cdl cannot be read}}

test readme-2.7 {a cell outside the first nine added to the release file fails} -body {
    faults release [file join $cases readme_extra.tcl] \
        pending [pending_for 2.7 readme_extra.tcl]
} -result {{the table has no row for brk_c4_x1, which is "built"}}

test readme-2.8 {a state other than the two fails} -body {
    faults readme [mark 2.8 brk_c3_x1 done]
} -result {{the table marks brk_c3_x1 "done", which is neither "built" nor "not built yet"}}

# ----------------------------------------------------------------------------
# Rows and ports
# ----------------------------------------------------------------------------

test readme-3.1 {a table missing a planned cell fails} -body {
    faults readme [readme_with 3.1 brk_c3_x1 ""]
} -result {{the table has no row for brk_c3_x1, which is "not built yet"}}

test readme-3.2 {a table missing the built cell fails} -body {
    faults readme [readme_with 3.2 brk_c2_x1 ""]
} -result {{the table has no row for brk_c2_x1, which is "built"}}

test readme-3.3 {a row given twice fails} -body {
    set lines [split [contents $readme] "\n"]
    set at [lsearch -regexp $lines {^\| brk_c3_x1 }]
    faults readme [write [file join $scratch 3.3.md] \
        [join [linsert $lines $at [lindex $lines $at]] "\n"]]
} -result {{the table lists brk_c3_x1 twice}}

test readme-3.4 {a row of a cell neither built nor planned fails} -body {
    faults readme [readme_with 3.4 brk_c3_x1 {lset row 0 " brk_c4_x1 "}]
} -result {{the table lists brk_c4_x1, which the release file does not build and signoff/pending does not plan} {the table has no row for brk_c3_x1, which is "not built yet"}}

test readme-3.5 {built ports in another order fail} -body {
    faults readme [readme_with 3.5 brk_c2_x1 {lset row 2 " a q b "}]
} -result {{the table gives brk_c2_x1 the ports (a q b) and its CDL has (a b q)}}

test readme-3.6 {built ports one short fail} -body {
    faults readme [readme_with 3.6 brk_c2_x1 {lset row 2 " a b "}]
} -result {{the table gives brk_c2_x1 the ports (a b) and its CDL has (a b q)}}

test readme-3.7 {built ports with one more fail} -body {
    faults readme [readme_with 3.7 brk_c2_x1 {lset row 2 " a b c q "}]
} -result {{the table gives brk_c2_x1 the ports (a b c q) and its CDL has (a b q)}}

test readme-3.8 {a row with a cell missing cannot be read} -body {
    faults readme [readme_with 3.8 brk_c3_x1 {set row [lrange $row 0 2]}]
} -returnCodes error -match glob -result {README line *: the row does not have four cells}

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

test readme-4.1 {a planned cell with one row gone fails} -body {
    faults pending [write [file join $scratch 4.1.pending] \
        [join [lsearch -all -inline -not -regexp [split [contents $pending] "\n"] \
                   {^brenk:lvs:brk_c3_x1\s}] "\n"]]
} -result {{signoff/pending has 9 of the 10 planned rows of brk_c3_x1}}

test readme-4.2 {a planned cell with every row gone fails} -body {
    faults pending [write [file join $scratch 4.2.pending] \
        [join [lsearch -all -inline -not -regexp [split [contents $pending] "\n"] \
                   {^\S+:brk_c3_x1(/\*)?\s}] "\n"]]
} -result {{the table lists brk_c3_x1, which the release file does not build and signoff/pending does not plan}}

test readme-4.3 {a missing pending list fails} -body {
    faults pending [file join $scratch none.pending]
} -returnCodes error -match glob -result {brenk: pending list */none.pending cannot be read}

test readme-4.4 {a missing release file fails} -body {
    faults release [file join $cases readme_none.tcl]
} -returnCodes error -match glob -result {brenk: release file */readme_none.tcl cannot be read}

# ----------------------------------------------------------------------------
# README without its table
# ----------------------------------------------------------------------------

test readme-5.1 {a README without the table fails} -body {
    set lines [lsearch -all -inline -not -regexp [split [contents $readme] "\n"] {^\|}]
    faults readme [write [file join $scratch 5.1.md] [join $lines "\n"]]
} -returnCodes error -match glob -result {the Cells section of */5.1.md has no table}

test readme-5.2 {a README without the Cells section fails} -body {
    set text [regsub {## \d\. Cells\n.*?(\n## )} [contents $readme] {\1}]
    faults readme [write [file join $scratch 5.2.md] $text]
} -returnCodes error -match glob -result {README */5.2.md has no Cells section}

test readme-5.3 {a table whose rows are all gone fails} -body {
    set lines [lsearch -all -inline -not -regexp [split [contents $readme] "\n"] {^\| brk_}]
    faults readme [write [file join $scratch 5.3.md] [join $lines "\n"]]
} -returnCodes error -match glob -result {the Cells table of */5.3.md has no rows}

test readme-5.4 {a missing README fails} -body {
    faults readme [file join $scratch none.md]
} -returnCodes error -match glob -result {README */none.md cannot be read}

# ----------------------------------------------------------------------------
# Tools that CI requires against the README's tool table
# ----------------------------------------------------------------------------

# Commands of the tool loop in .ci/run
proc ci_tools {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "CI script $path cannot be read"
    }
    set loops [regexp -all -inline -line {^for tool in ([^;]+); do$} [contents $path]]
    if {[llength $loops] != 2} {
        error "CI script $path has no single tool loop"
    }
    return [regexp -all -inline {\S+} [lindex $loops 1]]
}

# First column of the table in the Set-up section, in lower case
proc readme_tools {path} {
    set lines [split [contents $path] "\n"]
    set start [lsearch -regexp $lines {^## \d+\. Set-up}]
    if {$start < 0} {
        error "README $path has no Set-up section"
    }
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {^#{1,2} }]
    if {$end < 0} {
        set end [llength $lines]
    }
    set first [lsearch -start $start -regexp [lrange $lines 0 [expr {$end - 1}]] {^\| Tool }]
    if {$first < 0} {
        error "the Set-up section of $path has no tool table"
    }
    set names {}
    for {set index [expr {$first + 2}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        if {![string match |* $line]} break
        lappend names [string tolower [string trim [lindex [split $line |] 1]]]
    }
    return $names
}

# Each command of the loop must name a row, as in "OpenSTA (sta)"
proc missing_tools {readmePath ciPath} {
    set names [readme_tools $readmePath]
    set missing {}
    foreach tool [ci_tools $ciPath] {
        set found 0
        foreach name $names {
            if {[regexp "(^|\\W)[string tolower $tool](\$|\\W)" $name]} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing $tool
        }
    }
    return $missing
}

set ci [file join $root .ci run]

test readme-6.1 {every tool that CI requires has a row} -body {
    missing_tools $readme $ci
} -result {}

test readme-6.2 {a tool without its row is named} -body {
    set text [regsub {\n\| KLayout [^\n]*} [contents $readme] ""]
    missing_tools [write [file join $scratch 6.2.md] $text] $ci
} -result klayout

test readme-6.3 {a name inside another word does not count} -body {
    set text [regsub -line {^\| OpenSTA \(sta\) (.*)$} [contents $readme] {| OpenSTAx \1}]
    missing_tools [write [file join $scratch 6.3.md] $text] $ci
} -result sta

test readme-6.4 {a CI script without its tool loop fails} -body {
    set text [regsub -line {^for tool in .*$} [contents $ci] ""]
    missing_tools $readme [write [file join $scratch 6.4.sh] $text]
} -returnCodes error -match glob -result {CI script */6.4.sh has no single tool loop}

test readme-6.5 {a README without the tool table fails} -body {
    set text [regsub -line -all {^\| Tool .*$} [contents $readme] ""]
    missing_tools [write [file join $scratch 6.5.md] $text] $ci
} -returnCodes error -match glob -result {the Set-up section of */6.5.md has no tool table}

test readme-6.6 {a missing CI script fails} -body {
    missing_tools $readme [file join $scratch none.sh]
} -returnCodes error -match glob -result {CI script */none.sh cannot be read}

# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
exit [expr {$failed > 0}]
