# ============================================================================
# views.tcl   User commands: cell generation and library views
# ============================================================================

namespace eval ::brenk {
    namespace export celem views
    variable corners {
        typ  {name typ_1p20V_25C process tt vdd 1.2 temp 25}
        slow {name slow_1p08V_125C process ss vdd 1.08 temp 125}
    }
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
# replaces the cell's folder only when they are all written. On any failure
# the staging folder goes, and so does every Magic cell that is new since
# the call began, which covers the device cells gencell made for it. Device
# cells that existed before are kept because another cell may use them.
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

        foreach {kind path} [list \
                gds  [file join $staging $name.gds] \
                cdl  [file join $staging $name.cdl] \
                lef  [file join $staging $name.lef] \
                v    [file join $staging $name.v] \
                dict [file join $staging $name.recipe]] {
            switch -- $kind {
                gds {
                    gds write $path.tmp
                    file rename -force $path.tmp $path
                }
                cdl {::brenk::cdl::write $recipe $path}
                lef {::brenk::lef::write $name [dict get $recipe sites] $path}
                v   {::brenk::verilog::write [view_cell $recipe {}] $path}
                dict {
                    set handle [open $path.tmp w]
                    puts $handle "# $name recipe, written by the Brenk generator"
                    puts $handle [dict remove $recipe devices]
                    puts $handle [list devices [dict get $recipe devices]]
                    close $handle
                    file rename -force $path.tmp $path
                }
            }
        }

        save_mag $name $staging

        file delete -force $folder
        file rename $staging $folder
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
    variable corners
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
    foreach corner $chosen {
        if {![dict exists $corners $corner]} {
            ::brenk::fail "brenk::views: unknown corner \"$corner\"\
                (typ or slow)"
        }
    }
    file mkdir [file join $folder lib]
    foreach corner $chosen {
        set info [dict get $corners $corner]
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
