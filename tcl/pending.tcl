# ============================================================================
# pending.tcl   Writes signoff/pending from its rows and the release
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] brenk release.tcl]

namespace eval ::brenk::pending {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Rows of a planned cell that the release file does not build
    variable plannedKeys {
        brenk:drc:<cell>
        brenk:abutment:<cell>
        brenk:lvs:<cell>
        brenk:pex:<cell>
        brenk:lef:<cell>
        brenk:original:<cell>
        brenk:logic:<cell>/*
        brenk:liberty:<cell>/*
        brenk:arcs:<cell>/*
        brenk:routed:<cell>
    }

    # Reasons start in this column, or further right for a longer key
    variable column 38
}

proc ::brenk::pending::fail {message} {
    return -code error -errorcode {BRENK} "brenk: $message"
}

proc ::brenk::pending::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]
            || [catch {open $path r} channel]} {
        fail "$what $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Source file
# ----------------------------------------------------------------------------

# Entries in file order, each one of
#   {text LINE}                  a comment or blank line, copied
#   {row KEY REASON NUMBER}      a row, copied
#   {each KEY REASON NUMBER}     a row with <cell>, once per built cell
#   {planned CELL REASON NUMBER} the rows of a cell that is not built yet
# The leading comment block describes the source and is left out.
proc ::brenk::pending::parse {path} {
    set text [read_text $path "pending source"]
    set entries {}
    set planned [dict create]
    set header 1
    set lineNumber 0
    foreach line [split [string trimright $text] "\n"] {
        incr lineNumber
        set where "pending source $path line $lineNumber"
        if {$header} {
            if {[string match "#*" $line]} continue
            set header 0
            if {[string trim $line] eq ""} continue
        }

        if {[regexp {^\s*(#.*)?$} $line]} {
            lappend entries [list text [string trimright $line]]
            continue
        }

        if {![regexp {^(\S+)\s+(\S.*)$} [string trim $line] -> key reason]} {
            fail "$where: the row has no reason: [string trim $line]"
        }
        if {$key eq "planned"
                && (![regexp {^(\S+)\s+(\S.*)$} $reason -> cell reason]
                    || ![::brenk::release::plain_name $cell])} {
            fail "$where: a planned line wants a cell name and a reason: [string trim $line]"
        }

        # signoff wants three words at least
        if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
            fail "$where: the reason needs three words or more"
        }

        if {$key eq "planned"} {
            if {[dict exists $planned [string tolower $cell]]} {
                fail "$where: $cell is planned again, after line\
                    [dict get $planned [string tolower $cell]]"
            }
            dict set planned [string tolower $cell] $lineNumber
            lappend entries [list planned $cell $reason $lineNumber]
            continue
        }

        if {![regexp {^[^:\s]+:[^:\s]+(:\S+)?$} $key]
                || [regexp {[<>]} [string map {<cell> {}} $key]]} {
            fail "$where: $key is not of the form NAME:CHECK or NAME:CHECK:ITEM"
        }
        set kind [expr {[string first <cell> $key] >= 0 ? "each" : "row"}]
        lappend entries [list $kind $key $reason $lineNumber]
    }
    return $entries
}

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

# The list's text. The file names are shown as given and read from the root.
proc ::brenk::pending::generate {root sourceName releaseName} {
    variable plannedKeys
    variable column

    set sourcePath [file join $root $sourceName]
    set entries [parse $sourcePath]
    set cells [::brenk::release::cells [file join $root $releaseName]]
    set built [lmap cell $cells {string tolower $cell}]

    # Rows of every built cell go cell by cell, so each run of such rows
    # is gathered before it is expanded
    set items {}
    set group {}
    lappend entries {end}
    foreach entry $entries {
        set kind [lindex $entry 0]
        if {$kind eq "each"} {
            lappend group [lrange $entry 1 end]
            continue
        }
        foreach cell $cells {
            foreach template $group {
                lassign $template key reason lineNumber
                lappend items [list row [string map [list <cell> $cell] $key] \
                                   [string map [list <cell> $cell] $reason] $lineNumber]
            }
        }
        set group {}

        switch -- $kind {
            text - row {
                lappend items $entry
            }
            planned {
                lassign $entry - cell reason lineNumber
                if {[string tolower $cell] ni $built} {
                    foreach key $plannedKeys {
                        lappend items [list row [string map [list <cell> $cell] $key] \
                                           $reason $lineNumber]
                    }
                }
            }
        }
    }

    # Each key once, since signoff keeps only the last of equal keys
    set seen [dict create]
    set width $column
    foreach item $items {
        lassign $item kind key - lineNumber
        if {$kind ne "row"} continue
        if {[dict exists $seen $key]} {
            fail "pending source $sourcePath line $lineNumber: the row $key is given\
                again, after line [dict get $seen $key]"
        }
        dict set seen $key $lineNumber
        set width [expr {max($width, [string length $key] + 2)}]
    }

    set lines [list \
        "# signoff/pending   Items not met or not built yet, one row each" \
        "#" \
        "# Generated by tcl/pending.tcl from $sourceName and $releaseName." \
        "# Do not edit by hand: change those files and run make pending." \
        ""]
    foreach item $items {
        lassign $item kind key reason
        if {$kind eq "text"} {
            lappend lines $key
        } else {
            lappend lines [format "%-*s%s" $width $key $reason]
        }
    }
    return "[string trimright [join $lines "\n"]]\n"
}

# Written through a scratch file, so a failed run leaves the old list
proc ::brenk::pending::write {root sourceName releaseName path} {
    set text [generate $root $sourceName $releaseName]
    set scratch $path.new
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $path
    return $path
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tcl/pending.tcl ?OUTPUT?"
        exit 2
    }
    set output [file join $::brenk::pending::root signoff pending]
    if {[llength $::argv]} {
        set output [lindex $::argv 0]
    }
    if {[catch {::brenk::pending::write $::brenk::pending::root \
                    signoff/pending.in cells/release.tcl $output} message]} {
        puts stderr "pending.tcl: $message"
        exit 1
    }
}
