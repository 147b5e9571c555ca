# ============================================================================
# recipe.tcl   Transistor recipes for Brenk cells
# ============================================================================

namespace eval ::brenk::recipe {
    namespace export device
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos
    variable length 0.13
}

# A device is {name model drain gate source bulk width length}.
proc ::brenk::recipe::device {name type drain gate source width} {
    variable nmos
    variable pmos
    variable length
    if {$type eq "n"} {
        return [list $name $nmos $drain $gate $source VSS $width $length]
    }
    return [list $name $pmos $drain $gate $source VDD $width $length]
}

# ----------------------------------------------------------------------------
# Recipes from checked options
# ----------------------------------------------------------------------------

proc ::brenk::recipe::celem {option} {
    set inputs [dict get $option inputs]
    set key    "[dict get $option style][llength $inputs]"
    foreach what {plus reset set} {
        if {[dict get $option $what] ne ""} {
            append key _$what
        }
    }
    if {[dict get $option out] ne "cmos"} {
        append key _[dict get $option out]
    }
    append key _[size $option]

    return [assemble [family brenk::celem $key] $key $option]
}

# Ports and function of every C-element family
proc ::brenk::recipe::celem_ports {option} {
    concat [dict get $option inputs] [dict get $option reset] \
        [dict get $option set] q VDD VSS
}

proc ::brenk::recipe::celem_function {option} {
    dict create kind celem inputs [dict get $option inputs] \
        plus [dict get $option plus] reset [dict get $option reset] \
        set [dict get $option set] output q
}

proc ::brenk::recipe::mutex {option} {
    set key mutex_[size $option]
    return [assemble [family brenk::mutex $key] $key $option]
}

proc ::brenk::recipe::hsctl {option} {
    set key hsctl
    if {[dict get $option reset] ne ""} {
        append key _reset
    }
    append key _[size $option]
    return [assemble [family brenk::hsctl $key] $key $option]
}

proc ::brenk::recipe::assemble {family key option} {
    set space ::brenk::cells::$family
    set recipe [dict create name [dict get $option name] \
                    function [${space}::function $option] \
                    ports [${space}::ports $option] \
                    devices [${space}::recipe $option] \
                    family $family key $key drive [dict get $option drive]]
    if {[dict exists $option inputs]} {
        dict set recipe inputs [dict get $option inputs]
    }
    dict set recipe arcs [${space}::arcs $recipe]
    return $recipe
}

proc ::brenk::recipe::size {option} {
    if {[dict exists $option load] && [dict get $option load] ne ""} {
        return load
    }
    return x[dict get $option drive]
}

# ----------------------------------------------------------------------------
# Recipe keys
# ----------------------------------------------------------------------------

# A key is a body, its flags in a fixed order and a size, joined by
# underscores (dpl2_reset_x1, hsctl_reset_x1, static2_load). Parsed into
# {command ... feature value ...}, with flags as 1 or 0, in the order in
# which refusals name them.
proc ::brenk::recipe::features {key} {
    set parts [split $key _]
    set body  [lindex $parts 0]
    set flags [lrange $parts 1 end-1]
    set size  [lindex $parts end]

    if {[regexp {^(static|dpl)([0-9])$} $body -> style inputs]} {
        set features [dict create command brenk::celem style $style out cmos \
                          inputs $inputs]
        set known {plus reset set binmos}
    } elseif {$body eq "mutex"} {
        set features [dict create command brenk::mutex]
        set known {}
    } elseif {$body eq "hsctl"} {
        set features [dict create command brenk::hsctl]
        set known {reset}
    } else {
        ::brenk::fail "recipe key \"$key\" has an unknown body \"$body\""
    }
    if {[llength $parts] < 2 || ![regexp {^(x[0-9]+|load)$} $size]} {
        ::brenk::fail "recipe key \"$key\" ends in no size (x1 or load)"
    }

    # Flags only in their own order, each once
    set at 0
    foreach flag $flags {
        set found [lsearch -exact [lrange $known $at end] $flag]
        if {$found < 0} {
            ::brenk::fail "recipe key \"$key\" has flag \"$flag\" out of place"
        }
        incr at [expr {$found + 1}]
    }
    foreach flag $known {
        if {$flag eq "binmos"} {
            if {$flag in $flags} {
                dict set features out binmos
            }
        } else {
            dict set features $flag [expr {$flag in $flags}]
        }
    }
    dict set features size $size
    return $features
}

# A feature in the words of the command's options. Flags that are off
# come back as {without FLAG}.
proc ::brenk::recipe::term {feature value} {
    switch -- $feature {
        inputs {
            set words {2 two 3 three 4 four}
            set count [expr {[dict exists $words $value]
                             ? [dict get $words $value] : $value}]
            return [list plural "$count inputs"]
        }
        size {
            if {$value eq "load"} {
                return [list single -load]
            }
            return [list single "-drive [string range $value 1 end]"]
        }
        style - out {
            return [list single "-$feature $value"]
        }
        default {
            if {$value} {
                return [list single -$feature]
            }
            return [list without -$feature]
        }
    }
}

# ----------------------------------------------------------------------------
# Families
# ----------------------------------------------------------------------------

# The family file under cells/ that builds this key. Every family's keys
# are parsed first, so that a garbled one fails whatever is asked for.
proc ::brenk::recipe::family {command key} {
    set owners [dict create]
    set built {}
    foreach family [lsort [namespace children ::brenk::cells]] {
        foreach variant [${family}::variants] {
            set features [features $variant]
            if {[dict exists $owners $variant]} {
                ::brenk::fail "recipe key \"$variant\" is listed by families\
                    [dict get $owners $variant] and [namespace tail $family]"
            }
            dict set owners $variant [namespace tail $family]
            if {[dict get $features command] eq $command} {
                lappend built $features
            }
        }
    }
    if {[dict exists $owners $key]} {
        return [dict get $owners $key]
    }
    if {![llength $built]} {
        ::brenk::fail "$command is not built yet"
    }
    ::brenk::fail "$command: [unbuilt [dict remove [features $key] command] $built]"
}

# Why a key that no family lists is not built: the features that no family
# builds at all, or else the fewest features that no family builds together
proc ::brenk::recipe::unbuilt {wanted built} {
    set missing {}
    dict for {feature value} $wanted {
        set seen 0
        foreach other $built {
            if {[dict get $other $feature] eq $value} {
                set seen 1
                break
            }
        }
        if {!$seen} {
            lappend missing [term $feature $value]
        }
    }
    if {[llength $missing]} {
        return [sentence $missing]
    }

    set names [dict keys $wanted]
    foreach group [groups [llength $names]] {
        set matched 0
        foreach other $built {
            set matched 1
            foreach index $group {
                set feature [lindex $names $index]
                if {[dict get $other $feature] ne [dict get $wanted $feature]} {
                    set matched 0
                    break
                }
            }
            if {$matched} {
                break
            }
        }
        if {!$matched} {
            return [combination [lmap index $group {
                set feature [lindex $names $index]
                term $feature [dict get $wanted $feature]
            }]]
        }
    }
}

# Index groups of two and more out of COUNT, smallest first
proc ::brenk::recipe::groups {count} {
    set groups {}
    for {set mask 3} {$mask < (1 << $count)} {incr mask} {
        set group {}
        for {set index 0} {$index < $count} {incr index} {
            if {$mask & (1 << $index)} {
                lappend group $index
            }
        }
        if {[llength $group] > 1} {
            lappend groups [list [llength $group] $group]
        }
    }
    return [lmap entry [lsort -integer -index 0 $groups] {lindex $entry 1}]
}

# "-plus is not built yet", "three inputs are not built yet",
# "-style static and -reset are not built yet"
proc ::brenk::recipe::sentence {terms} {
    set phrases [lmap term $terms {
        lassign $term kind phrase
        expr {$kind eq "without" ? "a cell without $phrase" : $phrase}
    }]
    set verb [expr {[llength $terms] > 1
                    || [lindex $terms 0 0] eq "plural" ? "are" : "is"}]
    return "[listed $phrases and] $verb not built yet"
}

# "-style static with -drive 1 is not built yet",
# "-style dpl without -plus is not built yet"
proc ::brenk::recipe::combination {terms} {
    set with {}
    set without {}
    foreach term $terms {
        lassign $term kind phrase
        if {$kind eq "without"} {
            lappend without $phrase
        } else {
            lappend with $phrase
        }
    }
    if {[llength $with]} {
        set text [lindex $with 0]
        if {[llength $with] > 1} {
            append text " with " [listed [lrange $with 1 end] and]
        }
    } else {
        set text "a cell"
    }
    if {[llength $without]} {
        append text " without " [listed $without or]
    }
    return "$text is not built yet"
}

proc ::brenk::recipe::listed {phrases word} {
    if {[llength $phrases] < 2} {
        return [lindex $phrases 0]
    }
    return "[join [lrange $phrases 0 end-1] {, }] $word [lindex $phrases end]"
}
