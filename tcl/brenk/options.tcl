# ============================================================================
# options.tcl   Option checks for the Brenk commands
# ============================================================================

namespace eval ::brenk::options {
    # Fixed ports that a user-named signal may not take
    variable reserved {q VDD VSS}
    variable latch    {rin aout rout lt VDD VSS}
}

# ----------------------------------------------------------------------------
# Generic parsing
# ----------------------------------------------------------------------------

# Options come as -key value pairs; every key must be known.
proc ::brenk::options::parse {command arguments defaults} {
    if {[llength $arguments] % 2} {
        ::brenk::fail "$command: options come in pairs, got \"$arguments\""
    }
    set given [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            ::brenk::fail "$command: unknown option \"$key\"\
                (known: -[join [dict keys $defaults] { -}])"
        }
        if {[dict exists $given $name]} {
            ::brenk::fail "$command: option \"$key\" given twice"
        }
        dict set given $name $value
    }
    return [list [dict merge $defaults $given] $given]
}

# Only a plain decimal number counts, because Tcl alone would also take
# hex, NaN and Inf
proc ::brenk::options::positive {value} {
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    set number [expr {double($value)}]
    return [expr {$number > 0 && $number < Inf}]
}

proc ::brenk::options::check_signal {command what name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        ::brenk::fail "$command: $what \"$name\" must be a lower-case\
            name of letters, digits and underscores"
    }
}

# A new cell name: not a kit name, not another recipe's, and not a cell
# that exists in Magic or on its search path unless Brenk made it. The
# kit's device generators name their cells sg13_DEVICE_SUFFIX (such as
# sg13_lv_nmos_CCEV7R), and a build makes them only after this check, so
# that prefix is refused too.
proc ::brenk::options::check_name {command name} {
    set fault [::brenk::release::name_fault $name]
    if {$fault ne ""} {
        ::brenk::fail "$command: cell name \"$name\" $fault"
    }
    if {[string match -nocase sg13g2_* $name]} {
        ::brenk::fail "$command: cell name \"$name\" is reserved for the kit"
    }
    if {[string match -nocase sg13_* $name]} {
        ::brenk::fail "$command: cell name \"$name\" is reserved for the\
            kit's device cells"
    }
    # The cell and its scratch name must both be free
    if {[info commands ::brenk::draw::exists] ne ""
            && ![dict exists $::brenk::made $name]} {
        foreach cell [list $name brenk_scratch_$name] {
            if {[::brenk::draw::exists $cell]} {
                ::brenk::fail "$command: a cell \"$cell\" already exists in\
                    Magic or on its search path and was not made by Brenk"
            }
        }
    }
}

proc ::brenk::options::check_drive {command drive} {
    if {$drive ni {1 2 4}} {
        ::brenk::fail "$command: -drive \"$drive\" must be 1, 2 or 4"
    }
}

# A reset or set name beside the cell's fixed ports
proc ::brenk::options::check_control {command what control ports} {
    foreach port $ports {
        if {[string equal -nocase $control $port]} {
            ::brenk::fail "$command: $what name \"$control\" clashes\
                with port $port"
        }
    }
    check_signal $command "$what name" $control
}

# The -name of a new cell. Netlists compare cell names without case.
proc ::brenk::options::check_new_name {command name} {
    if {$name eq ""} {
        ::brenk::fail "$command: -name is required"
    }
    foreach used [dict keys $::brenk::recipes] {
        if {[string equal -nocase $name $used]} {
            ::brenk::fail "$command: cell name \"$name\" is already used by\
                another recipe ($used)"
        }
    }
    check_name $command $name
}

# ----------------------------------------------------------------------------
# brenk::celem
# ----------------------------------------------------------------------------

proc ::brenk::options::celem {arguments} {
    set defaults {inputs {} style static drive {} load {} plus {} reset {}
                  set {} out cmos name {}}
    lassign [parse brenk::celem $arguments $defaults] option given
    set command brenk::celem

    # inputs
    set inputs [dict get $option inputs]
    if {[catch {llength $inputs} count]} {
        ::brenk::fail "$command: -inputs \"$inputs\" is not a list"
    }
    if {$count < 2 || $count > 4} {
        ::brenk::fail "$command: -inputs needs 2 to 4 names, got $count"
    }
    set seen [dict create]
    foreach input $inputs {
        set folded [string tolower $input]
        if {[dict exists $seen $folded]} {
            ::brenk::fail "$command: input \"$input\" repeats or differs from\
                \"[dict get $seen $folded]\" only in case"
        }
        dict set seen $folded $input
        foreach port $::brenk::options::reserved {
            if {[string equal -nocase $input $port]} {
                ::brenk::fail "$command: input \"$input\" clashes with\
                    port $port"
            }
        }
        check_signal $command input $input
    }

    # style and output stage
    set style [dict get $option style]
    if {$style ni {static dpl}} {
        ::brenk::fail "$command: unknown style \"$style\" (static or dpl)"
    }
    set out [dict get $option out]
    if {$out ni {cmos binmos}} {
        ::brenk::fail "$command: unknown output stage \"$out\" (cmos or binmos)"
    }
    if {$out eq "binmos" && [dict exists $given style] && $style eq "static"} {
        ::brenk::fail "$command: -out binmos needs a DPL body, not -style static"
    }
    if {$out eq "binmos"} {
        set style dpl
    }

    # drive or load
    if {[dict exists $given drive] && [dict exists $given load]} {
        ::brenk::fail "$command: give -drive or -load, not both"
    }
    set drive [dict get $option drive]
    set load  [dict get $option load]
    if {[dict exists $given load]} {
        if {![positive $load]} {
            ::brenk::fail "$command: -load \"$load\" must be a positive\
                number of farads"
        }
    } elseif {![dict exists $given drive]} {
        set drive 1
    } else {
        check_drive $command $drive
    }

    # plus inputs
    set plus [dict get $option plus]
    if {[catch {llength $plus}]} {
        ::brenk::fail "$command: -plus \"$plus\" is not a list"
    }
    foreach input $plus {
        if {$input ni $inputs} {
            ::brenk::fail "$command: plus input \"$input\" is not an input"
        }
    }
    if {[llength [lsort -unique $plus]] != [llength $plus]} {
        ::brenk::fail "$command: -plus \"$plus\" repeats an input"
    }
    if {[llength $plus] >= [llength $inputs]} {
        ::brenk::fail "$command: -plus must leave at least one input that\
            is not a plus input"
    }

    # reset and set
    set reset [dict get $option reset]
    set set   [dict get $option set]
    if {$reset ne "" && [string equal -nocase $reset $set]} {
        ::brenk::fail "$command: reset and set share the name \"$reset\""
    }
    foreach what {reset set} control [list $reset $set] {
        if {$control eq ""} {
            continue
        }
        foreach input $inputs {
            if {[string equal -nocase $control $input]} {
                ::brenk::fail "$command: $what name \"$control\" is also\
                    an input"
            }
        }
        check_control $command $what $control $::brenk::options::reserved
    }

    # name
    set name [dict get $option name]
    check_new_name $command $name

    return [dict create inputs $inputs style $style drive $drive load $load \
                plus $plus reset $reset set $set out $out name $name]
}

# ----------------------------------------------------------------------------
# brenk::mutex and brenk::hsctl
# ----------------------------------------------------------------------------

proc ::brenk::options::mutex {arguments} {
    set command brenk::mutex
    lassign [parse $command $arguments {drive 1 name {}}] option
    check_drive $command [dict get $option drive]
    check_new_name $command [dict get $option name]
    return $option
}

proc ::brenk::options::hsctl {arguments} {
    set command brenk::hsctl
    lassign [parse $command $arguments {reset {} drive 1 name {}}] option
    if {[dict get $option reset] ne ""} {
        check_control $command reset [dict get $option reset] \
            $::brenk::options::latch
    }
    check_drive $command [dict get $option drive]
    check_new_name $command [dict get $option name]
    return $option
}
