# ============================================================================
# release.tcl   Cell names of the release file
# ============================================================================

namespace eval ::brenk::release {
    variable commands {celem mutex hsctl}
    variable longest  32

    # Calls seen in the file being read, as {name line ...}
    variable found {}
    variable line  0
}

# A cell name as netlists and GDS take it. The length is the GDSII stream
# format's limit on a structure name, which some readers still hold to.
proc ::brenk::release::plain_name {name} {
    return [expr {[name_fault $name] eq ""}]
}

proc ::brenk::release::name_fault {name} {
    variable longest
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        return "must be letters, digits and underscores"
    }
    if {[string length $name] > $longest} {
        return "is longer than $longest characters"
    }
    return ""
}

proc ::brenk::release::fail {message} {
    return -code error -errorcode {BRENK} "brenk: $message"
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# The names that the release file builds, in file order. The file runs in a
# safe interpreter in which every Tcl command is hidden, so that only the
# generator calls can run and each of them just records its -name.
proc ::brenk::release::cells {path} {
    variable commands
    variable found
    variable line

    if {![file isfile $path] || ![file readable $path]
            || [catch {open $path r} channel]} {
        fail "release file $path cannot be read"
    }
    set text [read $channel]
    close $channel

    set found {}
    set child [interp create -safe]
    try {
        set spaces [$child eval {namespace children ::}]
        foreach command [$child eval {info commands}] {
            $child hide $command
        }

        # Hiding leaves ::tcl::, ::oo:: and ::zlib:: commands callable by
        # their full names, so their namespaces are deleted as well
        $child invokehidden namespace delete {*}$spaces

        foreach command $commands {
            interp alias $child ::brenk::$command {} ::brenk::release::record \
                $path brenk::$command
        }

        # One complete command at a time, so that every error has a line
        set chunk ""
        set lineNumber 0
        foreach lineText [split $text "\n"] {
            incr lineNumber
            if {$chunk eq ""} {
                set line $lineNumber
            }
            append chunk $lineText "\n"
            if {[info complete $chunk]} {
                run $child $path $chunk
                set chunk ""
            }
        }
        if {[string trim $chunk] ne ""} {
            run $child $path $chunk
            fail "release file $path line $line: the command is not complete"
        }
    } finally {
        interp delete $child
    }

    if {![llength $found]} {
        fail "release file $path builds no cell"
    }
    return [dict keys $found]
}

proc ::brenk::release::run {child path chunk} {
    variable line
    if {![catch {$child eval $chunk} message options]} {
        return
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "BRENK"} {
        return -code error -errorcode $code $message
    }
    if {[lrange $code 0 2] eq {TCL LOOKUP COMMAND}} {
        fail "release file $path line $line: \"[lindex $code 3]\" is not\
            brenk::celem, brenk::mutex or brenk::hsctl"
    }
    fail "release file $path line $line: $message"
}

# Stands in for a generator command
proc ::brenk::release::record {path command args} {
    variable found
    variable line
    set where "release file $path line $line"

    if {[llength $args] % 2} {
        fail "$where: $command has an odd option list"
    }
    set names {}
    foreach {option value} $args {
        if {$option eq "-name"} {
            lappend names $value
        }
    }
    if {![llength $names]} {
        fail "$where: $command has no -name"
    }
    if {[llength $names] > 1} {
        fail "$where: $command gives -name twice"
    }

    set name [lindex $names 0]
    set fault [name_fault $name]
    if {$fault ne ""} {
        fail "$where: cell name \"$name\" $fault"
    }

    # Netlists fold case, so names that differ only in case clash
    dict for {other otherLine} $found {
        if {[string equal -nocase $other $name]} {
            fail "$where: $name repeats $other of line $otherLine"
        }
    }
    dict set found $name $line
    return $name
}
