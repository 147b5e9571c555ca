# ============================================================================
# release.test   Tests of the release reader and the pending list
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk release.tcl]
source [file join $root tcl pending.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_release_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cells {name} {
    ::brenk::release::cells [file join $::cases $name]
}

# Keys of the rows in a pending list, in order
proc keys {text} {
    set keys {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend keys [lindex [regexp -all -inline {\S+} $line] 0]
    }
    return $keys
}

proc generate {source {release release_pending.tcl}} {
    ::brenk::pending::generate $::root tests/cases/$source tests/cases/$release
}

# The pending source of the generator cases, with one line replaced
proc garble {name pattern replacement} {
    write [file join $::scratch $name.in] \
        [with_line [contents [file join $::cases release_pending.in]] $pattern $replacement]
    ::brenk::pending::generate $::scratch $name.in [file join $::cases release_pending.tcl]
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test release-1.1 {the cells of every generator command, in file order} -body {
    cells release_three.tcl
} -result {brk_c3_x1 brk_mutex2_x1 brk_hsctl_x1 brk_c2_x1}

test release-1.2 {the committed release file builds the four central cells} -body {
    ::brenk::release::cells [file join $root cells release.tcl]
} -result {brk_c2_x1 brk_c2a_x1 brk_c2r_x1 brk_mutex2_x1}

test release-1.3 {a missing release file fails} -body {
    cells release_none.tcl
} -returnCodes error -match glob -result {brenk: release file */release_none.tcl cannot be read}

test release-1.4 {a release path that is a folder fails} -body {
    ::brenk::release::cells $cases
} -returnCodes error -match glob -result {brenk: release file * cannot be read}

test release-1.5 {a brace left open fails at the line of its command} -body {
    cells release_syntax.tcl
} -returnCodes error -match glob -result {brenk: release file * line 3: missing close-brace}

test release-1.6 {a backslash at the end of the file fails} -body {
    cells release_incomplete.tcl
} -returnCodes error -match glob -result {brenk: release file * line 2: the command is not complete}

test release-1.7 {a Tcl command fails with its line and name} -body {
    cells release_unknown.tcl
} -returnCodes error -match glob \
    -result {brenk: release file * line 3: "set" is not brenk::celem, brenk::mutex or brenk::hsctl}

test release-1.8 {a package command that builds no cell fails} -body {
    cells release_views.tcl
} -returnCodes error -match glob \
    -result {brenk: release file * line 3: "brenk::views" is not brenk::celem, brenk::mutex or brenk::hsctl}

test release-1.9 {a call without -name fails} -body {
    cells release_noname.tcl
} -returnCodes error -match glob -result {brenk: release file * line 3: brenk::mutex has no -name}

test release-1.10 {an odd option list fails} -body {
    cells release_odd.tcl
} -returnCodes error -match glob -result {brenk: release file * line 2: brenk::hsctl has an odd option list}

test release-1.11 {a name given twice in other case fails} -body {
    cells release_twice.tcl
} -returnCodes error -match glob -result {brenk: release file * line 4: BRK_C2_X1 repeats brk_c2_x1 of line 2}

test release-1.12 {a release without cells fails} -body {
    cells release_empty.tcl
} -returnCodes error -match glob -result {brenk: release file * builds no cell}

test release-1.13 {a cell name with a space fails} -body {
    cells release_badname.tcl
} -returnCodes error -match glob \
    -result {brenk: release file * line 2: cell name "brk c2_x1" must be letters, digits and underscores}

test release-1.17 {a cell name of 33 characters fails and one of 32 is read} -body {
    list [catch {::brenk::release::cells [write [file join $scratch 1.15a.tcl] \
              "brenk::mutex -name brk_[string repeat m 29]\n"]} message] $message \
        [::brenk::release::cells [write [file join $scratch 1.15b.tcl] \
              "brenk::mutex -name brk_[string repeat m 28]\n"]]
} -match glob -result [list 1 "brenk: release file * line 1: cell name \"brk_[string repeat m 29]\" is longer than 32 characters" brk_[string repeat m 28]]

test release-1.14 {-name given twice in one call fails} -body {
    ::brenk::release::cells [write [file join $scratch 1.14.tcl] \
        "brenk::mutex -name brk_mutex2_x1 -name brk_mutex2_x2\n"]
} -returnCodes error -match glob -result {brenk: release file * line 1: brenk::mutex gives -name twice}

test release-1.15 {an error leaves no state for the next read} -body {
    catch {cells release_twice.tcl}
    cells release_pending.tcl
} -result {brk_c2_x1 brk_mutex2_x1}

test release-1.16 {the reader loads alone and after the package} -body {
    set results {}
    foreach package {0 1} {
        set child [interp create]
        if {$package} {
            $child eval [list lappend auto_path [file join $root tcl]]
            $child eval {package require brenk}
        }
        $child eval [list source [file join $root tcl brenk release.tcl]]
        lappend results [$child eval [list ::brenk::release::cells \
                                          [file join $cases release_pending.tcl]]]
        interp delete $child
    }
    set results
} -result {{brk_c2_x1 brk_mutex2_x1} {brk_c2_x1 brk_mutex2_x1}}

# ----------------------------------------------------------------------------
# Cell list for make
# ----------------------------------------------------------------------------

set script [file join $root tcl release_cells.tcl]

test release-2.1 {the script prints one cell a line} -body {
    exec tclsh $script [file join $cases release_three.tcl]
} -result "brk_c3_x1\nbrk_mutex2_x1\nbrk_hsctl_x1\nbrk_c2_x1"

test release-2.2 {the script fails on a broken release file} -body {
    list [catch {exec tclsh $script [file join $cases release_syntax.tcl]} message] \
        [string match "release_cells.tcl: brenk: release file * line 3: missing close-brace*" \
             $message]
} -result {1 1}

test release-2.3 {make takes the cells from the release file} -body {
    set text [exec make -C $root -s -n -B RELEASE=tests/cases/release_three.tcl views]
    regexp {(?n)^signoff extract \S+ (.*)$} $text -> extract
    regexp {(?n)^for cell in ([^;]*);} $text -> char
    regexp {(?n)^tclsh tcl/make_views.tcl (.*)$} $text -> views
    list $extract $char $views
} -result [lrepeat 3 {brk_c3_x1 brk_mutex2_x1 brk_hsctl_x1 brk_c2_x1}]

test release-2.4 {make stops on a broken release file} -body {
    list [catch {exec make -C $root -s -n -B RELEASE=tests/cases/release_noname.tcl extract} \
              message] \
        [string match "*cannot read the cell list from tests/cases/release_noname.tcl*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

test release-3.1 {the list of the generator cases} -body {
    generate release_pending.in
} -result [contents [file join $cases release_pending.expected]]

test release-3.2 {a planned cell that is built gets no rows, in either case} -body {
    set keys [string tolower [keys [generate release_pending.in]]]
    lmap cell {brk_c2_x1 brk_mutex2_x1 brk_c2bn_x4} {
        llength [lmap key $::brenk::pending::plannedKeys {
            if {[string map [list <cell> $cell] $key] ni $keys} continue
            set key
        }]
    }
} -result {0 0 10}

test release-3.3 {the rows of every built cell are written cell by cell} -body {
    lrange [keys [generate release_pending.in]] 1 6
} -result {brenk:liberty:brk_c2_x1/*/complete own:verilog:brk_c2_x1/specify brenk:arcs:brk_c2_x1/*/run brenk:liberty:brk_mutex2_x1/*/complete own:verilog:brk_mutex2_x1/specify brenk:arcs:brk_mutex2_x1/*/run}

test release-3.4 {a planned cell that is not built gets its ten rows} -body {
    set keys [keys [generate release_pending.in release_three.tcl]]
    llength [lsearch -all -glob $keys brenk:*:brk_c2bn_x4*]
} -result 10

test release-3.5 {the header names the generator and both sources} -body {
    lrange [split [generate release_pending.in] "\n"] 0 3
} -result {{# signoff/pending   Items not met or not built yet, one row each} # {# Generated by tcl/pending.tcl from tests/cases/release_pending.in and tests/cases/release_pending.tcl.} {# Do not edit by hand: change those files and run make pending.}}

test release-3.6 {a row without a reason fails with its line} -body {
    generate release_garbled.in
} -returnCodes error -match glob \
    -result {brenk: pending source */release_garbled.in line 6: the row has no reason: own:tests:second}

test release-3.7 {a reason of two words fails} -body {
    garble 3.7 "own:tests:first *" "own:tests:first    copied as-is"
} -returnCodes error -match glob -result {brenk: pending source * line 6: the reason needs three words or more}

test release-3.8 {a reason of three words passes} -body {
    lindex [keys [garble 3.8 "own:tests:first *" "own:tests:first    copied as is"]] 0
} -result {own:tests:first}

test release-3.9 {a key without a check fails} -body {
    garble 3.9 "own:tests:first *" "own_tests_first    an own row, copied as it is"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 6: own_tests_first is not of the form NAME:CHECK or NAME:CHECK:ITEM}

test release-3.10 {a misspelt cell placeholder fails} -body {
    garble 3.10 "own:verilog:*" "own:verilog:<cel>/specify    the model has no specify block"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 10: own:verilog:<cel>/specify is not of the form *}

test release-3.11 {a planned line without a reason fails} -body {
    garble 3.11 "planned brk_c2bn_x4 *" "planned brk_c2bn_x4"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 16: a planned line wants a cell name and a reason: planned brk_c2bn_x4}

test release-3.12 {a planned cell with a bad name fails} -body {
    garble 3.12 "planned brk_c2bn_x4 *" "planned brk-c2bn not built yet: no stage"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 16: a planned line wants a cell name and a reason: planned brk-c2bn *}

test release-3.13 {a cell planned twice in other case fails} -body {
    garble 3.13 "planned brk_c2bn_x4 *" "planned brk_c2_X1    not built yet: planned twice"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 16: brk_c2_X1 is planned again, after line 14}

test release-3.14 {an own row equal to an expanded row fails} -body {
    garble 3.14 "own:tests:first *" "own:verilog:brk_mutex2_x1/specify    written by hand as well"
} -returnCodes error -match glob \
    -result {brenk: pending source * line 10: the row own:verilog:brk_mutex2_x1/specify is given again, after line 6}

test release-3.15 {a missing source fails} -body {
    generate release_none.in
} -returnCodes error -match glob -result {brenk: pending source */release_none.in cannot be read}

test release-3.16 {a missing release file fails} -body {
    generate release_pending.in release_none.tcl
} -returnCodes error -match glob -result {brenk: release file */release_none.tcl cannot be read}

test release-3.17 {a broken release file fails} -body {
    generate release_pending.in release_twice.tcl
} -returnCodes error -match glob -result {brenk: release file * line 4: BRK_C2_X1 repeats *}

test release-3.18 {a failed run leaves the old list} -body {
    set path [write [file join $scratch 3.18.pending] "old list\n"]
    catch {::brenk::pending::write $root tests/cases/release_pending.in \
               tests/cases/release_none.tcl $path}
    list [contents $path] [file exists $path.new]
} -result [list "old list\n" 0]

# ----------------------------------------------------------------------------
# Committed list
# ----------------------------------------------------------------------------

test release-4.1 {signoff/pending is what make pending writes now} -body {
    exec tclsh [file join $root tcl pending.tcl] [file join $scratch 4.1.pending]
    expr {[contents [file join $scratch 4.1.pending]]
          eq [contents [file join $root signoff pending]]}
} -result 1

test release-4.2 {signoff/pending is what the generator writes now} -body {
    ::brenk::pending::generate $root signoff/pending.in cells/release.tcl
} -result [contents [file join $root signoff pending]]

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
