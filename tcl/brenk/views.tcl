# ============================================================================
# views.tcl   User commands: cell generation and library views
# ============================================================================

namespace eval ::brenk {
    namespace export celem views
}

# ----------------------------------------------------------------------------
# brenk::celem
# ----------------------------------------------------------------------------

proc ::brenk::celem {args} {
    set option [::brenk::options::celem $args]
    set recipe [::brenk::recipe::celem $option]
    check_nets $option $recipe
    return [make $recipe]
}

# A port named like an internal net (x, or a_n beside a) would be joined to
# it without a word. The recipe is made again with neutral port names, and
# every port must reach the same device terminals in both.
proc ::brenk::check_nets {option recipe} {
    set neutral $option
    set names {}
    set count 0
    foreach input [dict get $option inputs] {
        dict set names $input brenk_port[incr count]
    }
    foreach what {reset set} {
        set control [dict get $option $what]
        if {$control ne ""} {
            dict set names $control brenk_port[incr count]
        }
    }
    foreach what {inputs plus reset set} {
        dict set neutral $what [lmap name [dict get $option $what] {
            dict get $names $name
        }]
    }
    set model [::brenk::recipe::celem $neutral]
    dict for {port stand_in} $names {
        if {[terminals $recipe $port] ne [terminals $model $stand_in]} {
            ::brenk::fail "brenk::celem: port name \"$port\" is also the\
                name of an internal net"
        }
    }
}

proc ::brenk::terminals {recipe net} {
    set found {}
    foreach device [dict get $recipe devices] {
        lassign $device name - drain gate source bulk
        foreach terminal {drain gate source bulk} {
            if {[set $terminal] eq $net} {
                lappend found $name.$terminal
            }
        }
    }
    return $found
}

# Draw under a scratch name and write the files into a staging folder that
# takes the cell folder's place only when they are all written. On any
# failure the staging folder goes, and so does every Magic cell that is new
# since the call began, which covers the device cells gencell made for it.
# Device cells that existed before are kept because another cell may use
# them.
proc ::brenk::make {recipe} {
    variable build
    set name    [dict get $recipe name]
    set scratch brenk_scratch_$name
    set folder  [file join $build $name]
    set staging $folder.tmp
    set cells   [cellname list allcells]
    set code [catch {
        file delete -force $staging
        file mkdir $staging
        set shape [::brenk::draw::cell $recipe $scratch]
        cellname rename $scratch $name
        set area [expr {[dict get $shape width] * $::brenk::draw::height}]
        dict set recipe area [format %.4f $area]
        dict set recipe sites [dict get $shape sites]
        dict set recipe width [dict get $shape width]

        set base [file join $staging $name]
        gds write $base.gds.tmp
        file rename -force $base.gds.tmp $base.gds
        ::brenk::cdl::write $recipe $base.cdl
        ::brenk::lef::write $name [dict get $recipe sites] $base.lef
        ::brenk::verilog::write [view_cell $recipe {}] $base.v
        ::brenk::files::write $base.recipe [join [list \
            "# $name recipe, written by the Brenk generator" \
            [dict remove $recipe devices] \
            [list devices [dict get $recipe devices]] ""] \n]

        save_mag $name $staging

        ::brenk::files::swap $staging $folder
        foreach cell [concat [cellname list children $name] $name] {
            cellname filepath $cell $folder
        }
    } message options]
    if {$code} {
        catch {file delete -force $staging}
        forget $cells
        if {![string match "brenk:*" $message]} {
            set message "brenk: $name: $message"
        }
        return -code error -errorcode {BRENK} $message
    }
    dict set ::brenk::recipes $name $recipe
    dict set ::brenk::made $name 1
    return $name
}

# Delete every Magic cell not in the list, parents ahead of their children.
# Deleting the loaded cell is allowed and leaves Magic on (UNNAMED).
proc ::brenk::forget {keep} {
    set left {}
    foreach cell [cellname list allcells] {
        if {$cell ni $keep} {
            lappend left $cell
        }
    }
    while {[llength $left]} {
        set next {}
        foreach cell $left {
            if {[llength [cellname list parents $cell]]} {
                lappend next $cell
            } else {
                catch {cellname delete $cell -noprompt}
            }
        }
        if {[llength $next] == [llength $left]} {
            break
        }
        set left $next
    }
}

# Set each file path before saving, because "save PATH" would rename the
# cell to the whole path and write that path into every use line.
proc ::brenk::save_mag {name folder} {
    foreach cell [concat [cellname list children $name] $name] {
        cellname filepath $cell $folder
        load $cell -silent
        save
    }
    load $name -silent
}

# ----------------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------------

# The cell dict of the Liberty and Verilog writers
proc ::brenk::view_cell {recipe pincap} {
    return [dict create name [dict get $recipe name] \
                area [dict get $recipe area] \
                function [dict get $recipe function] pincap $pincap]
}

proc ::brenk::read_dict {path what} {
    if {![file exists $path]} {
        ::brenk::fail "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set value [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[catch {dict size $line}]} {
            ::brenk::fail "$what $path has a line that is no dict: $line"
        }
        set value [dict merge $value $line]
    }
    return $value
}

# brenk::views CELL... -corners {typ slow} -dir DIR
# Liberty for each corner from the built recipes and the measured pin
# capacitances in build/char/CELL.tcl.
proc ::brenk::views {args} {
    variable build
    variable root
    set cells {}
    set chosen {typ slow}
    set folder [file join $root build views]
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            -corners {set args [lassign $args chosen]}
            -dir     {set args [lassign $args folder]}
            default {
                if {[string index $word 0] eq "-"} {
                    ::brenk::fail "brenk::views: unknown option \"$word\""
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        ::brenk::fail "brenk::views: name at least one cell"
    }
    set infos {}
    foreach corner $chosen {
        if {[catch {::brenk::table::corner $corner} info]} {
            ::brenk::fail "brenk::views: $info"
        }
        lappend infos $info
    }
    file mkdir [file join $folder lib]
    foreach info $infos {
        set library {}
        foreach cell $cells {
            set recipe [read_dict [file join $build $cell $cell.recipe] recipe]
            set data [read_dict [file join $root build char $cell.tcl] \
                          "characterisation data"]
            set key pincap_[dict get $info name]
            if {![dict exists $data $key]} {
                ::brenk::fail "brenk::views: $cell has no $key"
            }
            lappend library [view_cell $recipe [dict get $data $key]]
        }
        ::brenk::liberty::write $info $library \
            [file join $folder lib brenk_[dict get $info name].lib]
    }
    return $cells
}
