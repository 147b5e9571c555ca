# ============================================================================
# views.tcl   User commands: cell generation and library views
# ============================================================================

namespace eval ::brenk {
    namespace export celem mutex hsctl views
}

# ----------------------------------------------------------------------------
# Cell commands
# ----------------------------------------------------------------------------

proc ::brenk::celem {args} {
    set option [::brenk::options::celem $args]
    set recipe [::brenk::recipe::celem $option]
    check_nets $option $recipe
    return [make $recipe]
}

proc ::brenk::mutex {args} {
    set option [::brenk::options::mutex $args]
    return [make [::brenk::recipe::mutex $option]]
}

proc ::brenk::hsctl {args} {
    set option [::brenk::options::hsctl $args]
    return [make [::brenk::recipe::hsctl $option]]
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
        rename_cell $scratch $name
        set area [dict get $shape area]
        dict set recipe area [format %.4f $area]
        dict set recipe sites [dict get $shape sites]
        dict set recipe width [dict get $shape width]

        set base [file join $staging $name]
        gds write $base.gds.tmp
        file rename -force $base.gds.tmp $base.gds
        ::brenk::cdl::write $recipe $base.cdl
        ::brenk::lef::write $name [dict get $recipe sites] $base.lef
        ::brenk::verilog::write [view_cell $recipe {}] $base.v
        set text [join [list \
            "# $name recipe, written by the Brenk generator" \
            [dict remove $recipe devices] \
            [list devices [dict get $recipe devices]] ""] \n]
        ::brenk::files::write $base.recipe $text

        save_mag $name $staging

        # The make stamps follow the recipe file's time, so a rebuild of
        # the same recipe keeps the time of the file it replaces
        set replaced [replaces $folder $name $text]
        set recipeFile [file join $folder $name.recipe]
        if {!$replaced && [file isfile $recipeFile]} {
            file mtime $base.recipe [file mtime $recipeFile]
        }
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

    set said "brenk: $name written to [file normalize $folder]"
    if {$replaced} {
        append said ", replacing a build of a different recipe"
    }
    puts stdout $said
    return $name
}

# A device cell that the drawing made may already hold the name, and Magic
# then leaves the scratch cell as it was, so the rename is checked.
proc ::brenk::rename_cell {scratch name} {
    foreach cell [cellname list allcells] {
        if {[string equal -nocase $cell $name]} {
            ::brenk::fail "$name: the drawing made a cell of that\
                name ($cell), so the cell needs another name"
        }
    }
    set children [lsort [cellname list children $scratch]]
    cellname rename $scratch $name
    set cells [cellname list allcells]
    if {$scratch in $cells || $name ni $cells
            || [lsort [cellname list children $name]] ne $children} {
        ::brenk::fail "$name: renaming $scratch to $name failed"
    }
}

# A new session builds over the folder of an earlier one. It is a
# different build when its recipe file is missing or differs from TEXT.
proc ::brenk::replaces {folder name text} {
    if {![file exists $folder]} {
        return 0
    }
    set path [file join $folder $name.recipe]
    if {![file isfile $path] || [catch {read_text $path} old]} {
        return 1
    }
    return [expr {$old ne $text}]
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

# The cell dict of the Liberty and Verilog writers, with the timing and
# constraint entries of one corner where there are any
proc ::brenk::view_cell {recipe pincap {timing {}} {constraints {}}} {
    set cell [dict create name [dict get $recipe name] \
                  area [dict get $recipe area] \
                  function [dict get $recipe function] pincap $pincap]
    if {[llength $timing]} {
        dict set cell timing $timing
    }
    if {[llength $constraints]} {
        dict set cell constraints $constraints
    }
    return $cell
}

proc ::brenk::read_text {path} {
    if {[catch {open $path r} handle]} {
        ::brenk::fail "cannot read $path: $handle"
    }
    fconfigure $handle -translation lf -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc ::brenk::read_dict {path what} {
    if {![file exists $path]} {
        ::brenk::fail "$what $path is missing"
    }
    set text [read_text $path]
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
# Liberty for each corner from the built recipes, the measured pin
# capacitances in build/char/CELL.tcl and the delay and slew tables in
# build/char/CELL.arcs.tcl; Verilog models whose specify delays come from
# the typical corner's tables. A library already in DIR keeps its other
# cells, so that a call at the prompt never drops the release's cells from
# build/views.
proc ::brenk::views {args} {
    variable build
    variable root
    set command brenk::views
    set cells {}
    set chosen {typ slow}
    set folder [file join $root build views]

    # Words
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            -corners - -dir {
                if {![llength $args]} {
                    ::brenk::fail "$command: option \"$word\" needs a value"
                }
                set args [lassign $args value]
                if {$word eq "-dir"} {
                    set folder $value
                    if {$folder ne ""} {
                        set folder [file join $root $folder]
                    }
                } else {
                    set chosen $value
                }
            }
            default {
                if {[string index $word 0] eq "-"} {
                    ::brenk::fail "$command: unknown option \"$word\""
                }
                set fault [::brenk::release::name_fault $word]
                if {$fault ne ""} {
                    ::brenk::fail "$command: cell name \"$word\" $fault"
                }
                foreach cell $cells {
                    if {[string equal -nocase $cell $word]} {
                        ::brenk::fail "$command: cell $word is named twice"
                    }
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        ::brenk::fail "$command: name at least one cell"
    }
    if {$folder eq ""} {
        ::brenk::fail "$command: -dir names no folder"
    }
    if {![llength $chosen]} {
        ::brenk::fail "$command: -corners names no corner"
    }

    # Corners; the Verilog delays always come from the typical one
    set typical [::brenk::table::corner typ]
    set infos {}
    set names {}
    foreach corner $chosen {
        if {[catch {::brenk::table::corner $corner} info]} {
            ::brenk::fail "$command: $info"
        }
        if {[dict get $info name] in $names} {
            ::brenk::fail "$command: corner [dict get $info name] is named twice"
        }
        lappend names [dict get $info name]
        lappend infos $info
    }

    # Every input is read and every library made before a folder is, so
    # that a refusal leaves nothing behind
    set libraries {}
    set code [catch {
        set inputs [dict create]
        foreach cell $cells {
            set recipeFile [file join $build $cell $cell.recipe]
            if {![file exists $recipeFile]} {
                ::brenk::fail "$command: cell $cell must be built first\
                    (no recipe file [file normalize $recipeFile])"
            }
            set charFile [file join $root build char $cell.tcl]
            if {![file exists $charFile]} {
                ::brenk::fail "$command: cell $cell must be characterised\
                    first (no file [file normalize $charFile])"
            }
            set recipe [read_dict $recipeFile recipe]
            foreach key {area function} {
                if {![dict exists $recipe $key]} {
                    ::brenk::fail "$command: recipe $recipeFile has no $key"
                }
            }
            set arcsFile [file join $root build char $cell.arcs.tcl]
            if {![file exists $arcsFile]} {
                ::brenk::fail "$command: cell $cell must be characterised\
                    first (no file [file normalize $arcsFile])"
            }
            set data [dict merge [read_dict $charFile "characterisation data"] \
                          [read_dict $arcsFile "arc tables"]]
            foreach info [concat $infos [list $typical]] {
                set corner [dict get $info name]
                foreach key [list pincap_$corner timing_$corner constraints_$corner] {
                    if {![dict exists $data $key]} {
                        ::brenk::fail "$command: $cell has no $key"
                    }
                }
            }
            dict set inputs $cell [list $recipe $data]
        }
        foreach info $infos {
            set corner [dict get $info name]
            set library [lmap cell $cells {
                lassign [dict get $inputs $cell] recipe data
                view_cell $recipe [dict get $data pincap_$corner] \
                    [dict get $data timing_$corner] [dict get $data constraints_$corner]
            }]
            set text [::brenk::liberty::library $info $library]
            set path [file join $folder lib brenk_$corner.lib]
            if {[file exists $path]} {
                set text [::brenk::liberty::merge [read_text $path] $text \
                              "library [file normalize $path]"]
            }
            dict set libraries brenk_$corner.lib $text
        }
        set corner [dict get $typical name]
        set models {}
        foreach cell $cells {
            lassign [dict get $inputs $cell] recipe data
            set timing [dict get $data timing_$corner]
            set constraints [dict get $data constraints_$corner]
            dict set models $cell.v [::brenk::verilog::module \
                [view_cell $recipe [dict get $data pincap_$corner] $timing $constraints] \
                [::brenk::verilog::specify $timing $corner $constraints]]
        }
    } message]
    if {!$code} {
        set code [catch {
            foreach {kind texts} [list lib $libraries verilog $models] {
                file mkdir [file join $folder $kind]
                dict for {file text} $texts {
                    set path [file join $folder $kind $file]
                    ::brenk::files::write $path $text
                    puts stdout "brenk: wrote [file normalize $path]"
                }
            }
        } message]
    }

    # Errors of the lower layers get the command's name
    if {$code} {
        regsub {^brenk: } $message {} message
        if {![string match "$command: *" $message]} {
            set message "$command: $message"
        }
        return -code error -errorcode {BRENK} "brenk: $message"
    }
    return $cells
}
