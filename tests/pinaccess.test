# ============================================================================
# pinaccess.test   Tests of the OpenROAD pin-access check
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root route mirror.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_pinaccesstest_[pid]]
set platformTracks [file join [::brenk::pinaccess::platform] make_tracks.tcl]
set blockTracks    [file join $root route tracks.tcl]
set release        [::brenk::pinaccess::release_cells [file join $root cells release.tcl]]
set records        [file join $root route mirror]
set threads        [exec nproc]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a dict with one value set
proc altered {value args} {
    dict set value {*}$args
    return $value
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Track files
# ----------------------------------------------------------------------------

set tracksText [contents $blockTracks]

test pinaccess-1.1 {the platform's tracks are read in nm} -body {
    set grid [::brenk::pinaccess::tracks $platformTracks]
    list [dict get $grid Metal1] [dict get $grid Metal2]
} -result {{0 480 0 480} {0 420 0 420}}

test pinaccess-1.2 {the block's Metal2 tracks lie on the rule table's column grid and sites} -body {
    set grid [::brenk::pinaccess::tracks $blockTracks]
    lassign [dict get $grid Metal2] offset pitch
    list $offset [expr {$pitch == $::brenk::rules::m2_pitch}] \
        [expr {$::brenk::rules::site % $pitch == 0}]
} -result {0 1 1}

test pinaccess-1.3 {a missing track file fails} -body {
    ::brenk::pinaccess::tracks [file join $scratch none.tcl]
} -returnCodes error -match glob -result {track file * cannot be read}

test pinaccess-1.4 {a pitch that is no number fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.4.tcl] \
        [with_line $tracksText "make_tracks Metal2 *" \
             "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.4x -y_offset 0.0 -y_pitch 0.42"]]
} -returnCodes error -match glob -result {* line 9 has "-x_pitch 0.4x"}

test pinaccess-1.5 {a file without Metal2 tracks fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.5.tcl] \
        [with_line $tracksText "make_tracks Metal2 *"]]
} -returnCodes error -match glob -result {* has no tracks for Metal2}

test pinaccess-1.6 {a line that is not make_tracks fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.6.tcl] \
        "$tracksText\nset_routing_layers -signal Metal2-Metal5\n"]
} -returnCodes error -match glob -result {* line 16 is not a make_tracks line: *}

test pinaccess-1.7 {a layer given twice fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.7.tcl] \
        "$tracksText\nmake_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n"]
} -returnCodes error -match glob -result {* line 16 repeats Metal2}

test pinaccess-1.8 {a pitch of zero fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.8.tcl] \
        [with_line $tracksText "make_tracks Metal1 *" \
             "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0"]]
} -returnCodes error -match glob -result {* gives Metal1 a pitch of zero}

test pinaccess-1.9 {a line without its y pitch fails} -body {
    ::brenk::pinaccess::tracks [write [file join $scratch 1.9.tcl] \
        [with_line $tracksText "make_tracks Metal2 *" \
             "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0"]]
} -returnCodes error -match glob -result {* line 9 is not a make_tracks line: *}

# ----------------------------------------------------------------------------
# Phases and placement
# ----------------------------------------------------------------------------

test pinaccess-2.1 {0.42 um Metal2 and 0.48 um Metal1 give 7 x and 8 y phases} -body {
    ::brenk::pinaccess::phases [::brenk::pinaccess::tracks $platformTracks]
} -result {7 8}

test pinaccess-2.2 {the block's grid gives one phase each way} -body {
    ::brenk::pinaccess::phases [::brenk::pinaccess::tracks $blockTracks]
} -result {1 1}

test pinaccess-2.3 {every x phase, y phase and orientation is placed once} -body {
    set folder [file join $scratch 2.3]
    lassign [::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] \
                 $platformTracks $folder 1] plan
    set seen {}
    set masters {}
    foreach line [split [contents [file join $folder design.def]] "\n"] {
        if {[regexp {^\s*- u\d+ (\S+) \+ PLACED \( (\d+) (\d+) \) (\S+) ;} $line \
                 -> master x y orient]} {
            lappend seen [list [expr {$x % 3360}] [expr {$y % 480}] $orient]
            lappend masters $master
        }
    }
    list [llength $seen] [llength [lsort -unique $seen]] \
        [llength [lsort -unique $masters]] [dict size [dict get $plan brk_c2_x1]] \
        [lsort -unique [lmap item $seen {lindex $item 2}]]
} -result {224 224 224 224 {FN FS N S}}

test pinaccess-2.4 {each master copy keeps its pins and loses its properties} -body {
    set folder [file join $scratch 2.4]
    ::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] $blockTracks $folder 1
    set text [contents [file join $folder cells.lef]]
    list [regexp -all {(?n)^MACRO brk_c2_x1__pa\d+$} $text] \
        [regexp -all {(?n)^END brk_c2_x1__pa\d+$} $text] \
        [regexp -all {(?n)^  FOREIGN brk_c2_x1__pa\d+ ;$} $text] \
        [regexp -all {PROPERTY} $text] [regexp -all {(?n)^  PIN } $text]
} -result {4 4 4 0 20}

test pinaccess-2.5 {only the named pins get nets} -body {
    set folder [file join $scratch 2.5]
    ::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] $blockTracks $folder 1 {b}
    lsort -unique [regexp -all -inline {\( u\d+ \S+ \)} [contents [file join $folder design.def]]]
} -match regexp -result {^(\{\( u\d+ b \)\} ?)+$}

test pinaccess-2.6 {a named pin that is no signal pin fails} -body {
    ::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] $blockTracks \
        [file join $scratch 2.6] 1 {b VDD}
} -returnCodes error -result {macro brk_c2_x1 has no signal pin VDD}

test pinaccess-2.7 {without the mirrored placements each phase is placed in N and FS rows} -body {
    set folder [file join $scratch 2.7]
    lassign [::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] \
                 $platformTracks $folder 1 {} 0] plan
    set keys [lmap info [dict values [dict get $plan brk_c2_x1]] {lrange $info 3 4}]
    list [dict size [dict get $plan brk_c2_x1]] [llength [lsort -unique $keys]] \
        [lsort -unique [lmap info [dict values [dict get $plan brk_c2_x1]] {lindex $info 1}]] \
        [regexp -all { (FN|S) ;} [contents [file join $folder design.def]]]
} -result {112 112 {FS N} 0}

# Track lines inside a cell of the given width, in nm from its own origin,
# placed at x in one orientation
proc frame_tracks {offset pitch x width mirrored} {
    set lines {}
    for {set track [expr {$offset + (($x - $offset) / $pitch) * $pitch}]} \
        {$track <= $x + $width} {incr track $pitch} {
        if {$track < $x} continue
        lappend lines [expr {$mirrored ? $x + $width - $track : $track - $x}]
    }
    lsort -integer $lines
}

test pinaccess-2.8 {a mirrored placement and its partner see the same Metal2 tracks} -body {
    set grid [::brenk::pinaccess::tracks $platformTracks]
    set mismatches {}
    foreach width {3840 5760 8160 12480 480} {
        for {set phase 0} {$phase < 7} {incr phase} {
            set partner [::brenk::pinaccess::partner $grid $width $phase]
            set mirrored [frame_tracks 0 420 [expr {3360 * 5 + $phase * 480}] $width 1]
            set unmirrored [frame_tracks 0 420 [expr {3360 * 2 + $partner * 480}] $width 0]
            if {$mirrored ne $unmirrored} {
                lappend mismatches "$width $phase $partner"
            }
        }
    }
    set mismatches
} -result {}

test pinaccess-2.9 {partners of the phases of a 5.76 um cell, and none on the block's grid but 0} -body {
    list [lmap phase {0 1 2 3 4 5 6} {
             ::brenk::pinaccess::partner [::brenk::pinaccess::tracks $platformTracks] 5760 $phase
         }] \
        [::brenk::pinaccess::partner [::brenk::pinaccess::tracks $blockTracks] 5760 0]
} -result {{2 1 0 6 5 4 3} 0}

test pinaccess-2.10 {tracks that no unmirrored phase can match fail} -body {
    ::brenk::pinaccess::partner [dict create Metal1 {0 480 0 480} Metal2 {10 420 0 420}] 5760 0
} -returnCodes error -result {no unmirrored phase matches mirrored phase 0 of a cell 5760 nm wide}

# ----------------------------------------------------------------------------
# Macros and the release list
# ----------------------------------------------------------------------------

set blockedText [contents [file join $root tests cases pinaccess_blocked.lef]]

test pinaccess-3.1 {the committed LEF gives width and signal pins} -body {
    lassign [::brenk::pinaccess::macro [file join $root lef brk_c2_x1.lef] brk_c2_x1] \
        body width pins
    list $width $pins
} -result {8160 {a b q}}

test pinaccess-3.2 {a LEF without the macro fails} -body {
    ::brenk::pinaccess::macro [file join $root tests cases pinaccess_blocked.lef] brk_c2_x1
} -returnCodes error -match glob -result {LEF * has no macro brk_c2_x1}

test pinaccess-3.3 {a macro without a size fails} -body {
    ::brenk::pinaccess::macro [write [file join $scratch 3.3.lef] \
        [with_line $blockedText "  SIZE *"]] brk_blocked_x1
} -returnCodes error -result {macro brk_blocked_x1 has no size}

test pinaccess-3.4 {a macro without a signal pin fails} -body {
    ::brenk::pinaccess::macro [write [file join $scratch 3.4.lef] \
        [with_line $blockedText "    USE SIGNAL ;" "    USE CLOCK ;"]] brk_blocked_x1
} -returnCodes error -result {macro brk_blocked_x1 has no signal pin}

test pinaccess-3.5 {a macro of another height fails} -body {
    ::brenk::pinaccess::macro [write [file join $scratch 3.5.lef] \
        [with_line $blockedText "  SIZE *" "  SIZE 1.440 BY 3.920 ;"]] brk_blocked_x1
} -returnCodes error -result {macro brk_blocked_x1 is not a row cell of CoreSite}

test pinaccess-3.6 {a width off the site grid fails} -body {
    ::brenk::pinaccess::macro [write [file join $scratch 3.6.lef] \
        [with_line $blockedText "  SIZE *" "  SIZE 1.450 BY 3.780 ;"]] brk_blocked_x1
} -returnCodes error -result {macro brk_blocked_x1 is not a row cell of CoreSite}

test pinaccess-3.7 {a missing LEF fails} -body {
    ::brenk::pinaccess::macro [file join $scratch none.lef] brk_c2_x1
} -returnCodes error -match glob -result {LEF * cannot be read}

test pinaccess-3.8 {the release file names its cells} -body {
    ::brenk::pinaccess::release_cells [write [file join $scratch 3.8.tcl] \
        "# cells\nbrenk::celem -inputs {a b} -name brk_one_x1\n\nbrenk::mutex -name brk_two_x1\n"]
} -result {brk_one_x1 brk_two_x1}

test pinaccess-3.9 {a release file without cells fails} -body {
    ::brenk::pinaccess::release_cells [write [file join $scratch 3.9.tcl] "# nothing\n"]
} -returnCodes error -match glob -result {brenk: release file * builds no cell}

test pinaccess-3.10 {a generator call without a name fails} -body {
    ::brenk::pinaccess::release_cells [write [file join $scratch 3.10.tcl] \
        "brenk::celem -inputs {a b}\n"]
} -returnCodes error -match glob -result {brenk: release file * line 1: brenk::celem has no -name}

test pinaccess-3.11 {a missing release file fails} -body {
    ::brenk::pinaccess::release_cells [file join $scratch none_release.tcl]
} -returnCodes error -match glob -result {brenk: release file * cannot be read}

test pinaccess-3.12 {the neighbours' widths come from the kit's LEF} -body {
    set kit [file join [::brenk::pinaccess::platform] lef sg13g2_stdcell.lef]
    lmap cell {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_fill_1} {
        ::brenk::pinaccess::kit_width $kit $cell
    }
} -result {1440 1920 480}

test pinaccess-3.13 {a neighbour missing from the kit's LEF fails} -body {
    ::brenk::pinaccess::kit_width [file join [::brenk::pinaccess::platform] lef \
        sg13g2_stdcell.lef] nokit_cell
} -returnCodes error -match glob -result {kit LEF * gives no width on the site grid for nokit_cell}

test pinaccess-3.14 {a neighbour width on the site grid is read and 10 nm off it fails} -body {
    list [::brenk::pinaccess::kit_width [file join $root tests cases pinaccess_blocked.lef] \
              brk_blocked_x1] \
        [catch {::brenk::pinaccess::kit_width [write [file join $scratch 3.14.lef] \
            [with_line $blockedText "  SIZE *" "  SIZE 1.450 BY 3.780 ;"]] brk_blocked_x1} message] \
        $message
} -match glob -result {1440 1 {kit LEF * gives no width on the site grid for brk_blocked_x1}}

test pinaccess-3.15 {a missing kit LEF fails} -body {
    ::brenk::pinaccess::kit_width [file join $scratch none_kit.lef] sg13g2_inv_1
} -returnCodes error -match glob -result {kit LEF * cannot be read}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

set goodLog [join {
    "OpenROAD 26Q2"
    "[INFO DRT-0166] Complete pin access."
    "brenk_inst u0 c__pa0 0 0"
    "brenk_inst u1 c__pa1 3360 0"
    "brenk_ap c__pa0 a 480 1000"
    "brenk_ap c__pa0 a 900 1000"
    "brenk_ap c__pa1 a 420 1000"
    "brenk_end"
} "\n"]

test pinaccess-4.1 {a whole log gives instances and points} -body {
    ::brenk::pinaccess::read_log $goodLog
} -result {{c__pa0 {u0 0 0} c__pa1 {u1 3360 0}} {c__pa0 {{a 480 1000} {a 900 1000}} c__pa1 {{a 420 1000}}}}

test pinaccess-4.2 {an error line of the router fails} -body {
    ::brenk::pinaccess::read_log [with_line $goodLog "*DRT-0166*" \
        "\[ERROR DRT-0073\] No access point for u0/b (c__pa0)."]
} -returnCodes error -result {openroad, line 2: [ERROR DRT-0073] No access point for u0/b (c__pa0).}

test pinaccess-4.3 {a log without its end line fails} -body {
    ::brenk::pinaccess::read_log [with_line $goodLog brenk_end]
} -returnCodes error -result {log has no end line}

test pinaccess-4.4 {a point that is no number fails} -body {
    ::brenk::pinaccess::read_log [with_line $goodLog "brenk_ap c__pa1 *" \
        "brenk_ap c__pa1 a 420 1e3"]
} -returnCodes error -result {line 7 cannot be read: brenk_ap c__pa1 a 420 1e3}

test pinaccess-4.5 {a line after the end fails} -body {
    ::brenk::pinaccess::read_log "$goodLog\nbrenk_ap c__pa1 a 420 1000"
} -returnCodes error -result {line 9 comes after the end line: brenk_ap c__pa1 a 420 1000}

test pinaccess-4.6 {an empty log fails} -body {
    ::brenk::pinaccess::read_log ""
} -returnCodes error -result {log has no end line}

test pinaccess-4.7 {an instance placed twice fails} -body {
    ::brenk::pinaccess::read_log [with_line $goodLog "brenk_inst u1 *" \
        "brenk_inst u1 c__pa0 3360 0"]
} -returnCodes error -result {line 4 places c__pa0 twice}

test pinaccess-4.8 {a Tcl error of the script fails} -body {
    ::brenk::pinaccess::read_log [with_line $goodLog brenk_end \
        "Error: run.tcl, 12 invalid command name \"pin_access\""]
} -returnCodes error -match glob -result {openroad, line 8: Error: run.tcl, 12 *}

# ----------------------------------------------------------------------------
# Counts and limits
# ----------------------------------------------------------------------------

# Two placements of cell c with pins a and b, on Metal2 tracks of 420 nm
set grid [dict create Metal1 {0 480 0 480} Metal2 {0 420 0 420}]
set plan [dict create c [dict create \
    c__pa0 {u0 N {a b}} \
    c__pa1 {u1 FN {a b}}]]
set instances [dict create c__pa0 {u0 0 0} c__pa1 {u1 480 0}]

proc points {first second} {
    set result [dict create]
    foreach master {c__pa0 c__pa1} list [list $first $second] {
        foreach point $list {
            dict lappend result $master $point
        }
    }
    return $result
}

test pinaccess-5.1 {the least count is found with the lower placement first} -body {
    set result [::brenk::pinaccess::count $plan $grid $instances [points \
        {{a 100 0} {b 420 0} {b 200 0}} \
        {{a 100 0} {a 200 0} {a 300 0} {b 360 0} {b 10 0}}]]
    lrange [dict get $result c a] 0 3
} -result {1 0 c__pa0 2}

test pinaccess-5.2 {the least count is found with the lower placement last} -body {
    set result [::brenk::pinaccess::count $plan $grid $instances [points \
        {{a 100 0} {a 200 0} {a 300 0} {b 420 0} {b 200 0}} \
        {{a 100 0} {b 360 0} {b 10 0}}]]
    lrange [dict get $result c a] 0 3
} -result {1 0 c__pa1 2}

test pinaccess-5.3 {points on a track count from the placed origin} -body {
    set result [::brenk::pinaccess::count $plan $grid $instances [points \
        {{a 100 0} {b 420 0} {b 840 0}} \
        {{a 100 0} {b 360 0} {b 780 0} {b 10 0}}]]
    lrange [dict get $result c b] 0 1
} -result {2 2}

test pinaccess-5.4 {the least on-track count is found in either order} -body {
    set first [::brenk::pinaccess::count $plan $grid $instances [points \
        {{b 420 0} {b 10 0}} {{b 360 0} {b 780 0}}]]
    set second [::brenk::pinaccess::count $plan $grid $instances [points \
        {{b 420 0} {b 840 0}} {{b 360 0} {b 10 0}}]]
    list [lindex [dict get $first c b] 1] [lindex [dict get $second c b] 1]
} -result {1 1}

test pinaccess-5.5 {a pin without points counts zero} -body {
    set result [::brenk::pinaccess::count $plan $grid $instances [points \
        {{a 100 0}} {{a 100 0}}]]
    lrange [dict get $result c b] 0 2
} -result {0 0 c__pa0}

test pinaccess-5.6 {a point on a pin that is no signal pin fails} -body {
    ::brenk::pinaccess::count $plan $grid $instances [points {{VDD 100 0}} {}]
} -returnCodes error -result {log gives c__pa0 an access point on VDD, which is no signal pin}

test pinaccess-5.7 {a placement missing from the log fails} -body {
    ::brenk::pinaccess::count $plan $grid [dict remove $instances c__pa1] [points {} {}]
} -returnCodes error -result {log does not place c__pa1}

test pinaccess-5.8 {two access points pass and one fails} -body {
    set result [dict create c [dict create a {2 2 c__pa0 2 2.0} b {1 2 c__pa1 2 1.5}]]
    ::brenk::pinaccess::judge $result 2 0
} -result {{c pin b has 1 access points in c__pa1 (at least 2)}}

test pinaccess-5.9 {two points on a track pass and one fails} -body {
    set result [dict create c [dict create a {3 2 c__pa0 2 3.0} b {3 1 c__pa1 2 3.0}]]
    ::brenk::pinaccess::judge $result 2 2
} -result {{c pin b has 1 access points on a Metal2 track (at least 2)}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test pinaccess-5.10 {an unknown option is refused} -body {
    ::brenk::pinaccess::main {-colour red}
} -returnCodes error -match glob -result {unknown option -colour (known: *)}

test pinaccess-5.11 {a thread count that is no whole number is refused} -body {
    ::brenk::pinaccess::main {-threads 1.5}
} -returnCodes error -result {-threads wants a whole number}

test pinaccess-5.12 {a negative least count is refused} -body {
    ::brenk::pinaccess::main {-least -1}
} -returnCodes error -result {-least wants a whole number}

# ----------------------------------------------------------------------------
# Mirror records
# ----------------------------------------------------------------------------

# A cell c 1440 nm wide with pins a and b, on Metal2 tracks of 420 nm, in two
# phases of one row: N and FN in phase 0, N in phase 1
set grid7 [dict create Metal1 {0 480 0 480} Metal2 {0 420 0 420}]
set plan7 [dict create c [dict create \
    c__pa0 {u0 N {a b} 0 0} \
    c__pa1 {u1 FN {a b} 0 0} \
    c__pa2 {u2 N {a b} 1 0}]]
set instances7 [dict create c__pa0 {u0 0 0} c__pa1 {u1 3360 0} c__pa2 {u2 6720 0}]

test pinaccess-7.1 {a mirrored placement's points are turned back into the cell's frame} -body {
    ::brenk::pinaccess::frame_points $plan7 $instances7 [dict create \
        c__pa0 {{a 300 1000} {a 100 1000} {a 100 900}} \
        c__pa1 {{a 1340 1000} {b 400 2000}}] 1440
} -result {{N 0 0} {a {{100 900} {100 1000} {300 1000}} b {}} {FN 0 0} {a {{100 1000}} b {{1040 2000}}} {N 1 0} {a {} b {}}}

test pinaccess-7.2 {a point on a pin that is no signal pin fails} -body {
    ::brenk::pinaccess::frame_points $plan7 $instances7 [dict create c__pa1 {{VDD 10 10}}] 1440
} -returnCodes error -result {log gives c__pa1 an access point on VDD, which is no signal pin}

test pinaccess-7.3 {a placement missing from the log fails} -body {
    ::brenk::pinaccess::frame_points $plan7 [dict remove $instances7 c__pa2] {} 1440
} -returnCodes error -result {log does not place c__pa2}

test pinaccess-7.4 {a placement given twice fails} -body {
    ::brenk::pinaccess::frame_points [altered $plan7 c c__pa2 {u2 N {a b} 0 0}] \
        $instances7 {} 1440
} -returnCodes error -result {plan places N in phase 0 of row 0 twice}

# The partner of FN in phase 0 of a 1440 nm cell is N in phase 4
proc frame7 {mirrored unmirrored} {
    dict create {FN 0 0} [dict create a $mirrored b {{5 5}}] \
        {N 4 0} [dict create a $unmirrored b {{5 5}}] {N 0 0} [dict create a {} b {}]
}

test pinaccess-7.5 {equal points give no difference} -body {
    list [::brenk::pinaccess::partner $grid7 1440 0] \
        [::brenk::pinaccess::mirror_differences [frame7 {{1 2}} {{1 2}}] $grid7 1440 {a b}]
} -result {4 {a {1 {}} b {1 {}}}}

test pinaccess-7.6 {a difference is found with the extra point on either side} -body {
    list [::brenk::pinaccess::mirror_differences [frame7 {{1 2} {3 4}} {{1 2}}] $grid7 1440 {a b}] \
        [::brenk::pinaccess::mirror_differences [frame7 {{1 2}} {{1 2} {3 4}}] $grid7 1440 {a b}]
} -result {{a {1 FN:0:0} b {1 {}}} {a {1 FN:0:0} b {1 {}}}}

test pinaccess-7.7 {a point 5 nm away is a difference} -body {
    ::brenk::pinaccess::mirror_differences [frame7 {{930 1440}} {{925 1440}}] $grid7 1440 {a}
} -result {a {1 FN:0:0}}

test pinaccess-7.8 {a mirrored placement without its partner fails} -body {
    ::brenk::pinaccess::mirror_differences [dict remove [frame7 {} {}] {N 4 0}] $grid7 1440 {a}
} -returnCodes error -result {no unmirrored placement N:4:0 for FN:0:0}

test pinaccess-7.9 {a pin run without mirrored placements is judged by the partner} -body {
    set whole [frame7 {{1 2}} {{1 2}}]
    set same [dict create a [dict remove $whole {FN 0 0}] b $whole]
    set moved [dict create a [altered $whole {N 4 0} a {{1 3}}] b $whole]
    list [::brenk::pinaccess::check_differences [frame7 {{1 2}} {{1 2}}] $same \
              {{a 0} {b 1}} $grid7 1440] \
        [::brenk::pinaccess::check_differences [frame7 {{1 2}} {{1 2}}] $moved \
              {{a 0} {b 1}} $grid7 1440]
} -result {{6 {}} {6 {a:FN:0:0 a:N:4:0}}}

test pinaccess-7.10 {a placement missing from a pin's run is a difference} -body {
    set whole [frame7 {{1 2}} {{1 2}}]
    ::brenk::pinaccess::check_differences $whole \
        [dict create a $whole b [dict remove $whole {FN 0 0}]] {{a 0} {b 1}} $grid7 1440
} -result {6 b:FN:0:0}

set recordText [join {
    "# stand-in record"
    "digest      5f70bf18a086007016e948b04aed3b82103a36bea41755b6cddfaf10ace3c6ef"
    "placements  224"
    "mirror      a     112 same"
    "mirror      q     112 differs FN:2:0 S:5:14"
    "check             448 same"
} "\n"]

test pinaccess-7.11 {a whole record is read} -body {
    ::brenk::pinaccess::read_record [write [file join $scratch 7.11.txt] $recordText]
} -result {mirror {a {112 {}} q {112 {FN:2:0 S:5:14}}} digest 5f70bf18a086007016e948b04aed3b82103a36bea41755b6cddfaf10ace3c6ef placements 224 check {448 {}}}

test pinaccess-7.12 {a written record reads back as it was} -body {
    set record [::brenk::pinaccess::read_record [write [file join $scratch 7.12a.txt] $recordText]]
    set again [::brenk::pinaccess::read_record [write [file join $scratch 7.12b.txt] \
        [::brenk::pinaccess::record_text c $record]]]
    expr {$again eq $record}
} -result 1

test pinaccess-7.13 {garbled record lines fail} -body {
    set messages {}
    foreach {pattern line} {
        "digest *"     "digest      5f70bf18a086007016e948b04aed3b82103a36bea41755b6cddfaf10ace3c6e"
        "placements *" "placements  22x"
        "mirror * a *" "mirror      a     112 same FN:2:0"
        "mirror * q *" "mirror      q     112 differs"
        "mirror * q *" "mirror      q     112 differs FN:2:0 N:5:14"
        "check *"      "check             0 same"
        "check *"      "check             448 differs q:R90:1:1"
        "# stand-in *" "routed 1"
    } {
        set path [write [file join $scratch 7.13.txt] [with_line $recordText $pattern $line]]
        catch {::brenk::pinaccess::read_record $path} message
        lappend messages [regsub {^\S+ } $message {}]
    }
    join $messages "\n"
} -result [join {
    "line 2 cannot be read: digest      5f70bf18a086007016e948b04aed3b82103a36bea41755b6cddfaf10ace3c6e"
    "line 3 cannot be read: placements  22x"
    "line 4 cannot be read: mirror      a     112 same FN:2:0"
    "line 5 cannot be read: mirror      q     112 differs"
    "line 5 cannot be read: mirror      q     112 differs FN:2:0 N:5:14"
    "line 6 cannot be read: check             0 same"
    "line 6 cannot be read: check             448 differs q:R90:1:1"
    "line 1 cannot be read: routed 1"
} "\n"]

test pinaccess-7.14 {repeated record lines fail} -body {
    set messages {}
    foreach line {
        "digest      5f70bf18a086007016e948b04aed3b82103a36bea41755b6cddfaf10ace3c6ef"
        "placements  224"
        "mirror      a     112 same"
        "check             448 same"
    } {
        set path [write [file join $scratch 7.14.txt] "$recordText\n$line"]
        catch {::brenk::pinaccess::read_record $path} message
        lappend messages [regsub {^\S+ } [lindex [split $message :] 0] {}]
    }
    set messages
} -result {{line 7 repeats the digest} {line 7 repeats the placement count} {line 7 repeats pin a} {line 7 repeats the check}}

test pinaccess-7.15 {a record without any one of its lines fails} -body {
    set messages {}
    foreach pattern {"digest *" "placements *" "check *" "mirror *"} {
        set path [write [file join $scratch 7.15.txt] [with_line $recordText $pattern]]
        catch {::brenk::pinaccess::read_record $path} message
        lappend messages [regsub {^\S+ } $message {}]
    }
    set messages
} -result {{has no digest} {has no placement count} {has no check line} {has no mirror line}}

test pinaccess-7.16 {a missing record fails} -body {
    ::brenk::pinaccess::read_record [file join $scratch none.txt]
} -returnCodes error -match glob -result {mirror record * cannot be read}

set record7 [dict create digest d1 placements 224 \
    mirror [dict create a {112 {}} q {112 {FN:2:0}}] check {448 {}}]

test pinaccess-7.17 {a fresh, whole record has no fault} -body {
    ::brenk::pinaccess::record_faults $record7 d1 {a q} 224
} -result {}

test pinaccess-7.18 {a record of other inputs is stale} -body {
    ::brenk::pinaccess::record_faults $record7 d2 {a q} 224
} -result {{is stale (make pinaccess-mirror writes it anew)}}

test pinaccess-7.19 {one placement more or fewer than the grid gives fails} -body {
    list [::brenk::pinaccess::record_faults [altered $record7 placements 225] d1 {a q} 224] \
        [::brenk::pinaccess::record_faults [altered $record7 placements 223] d1 {a q} 224]
} -result {{{holds 225 placements, not 224}} {{holds 223 placements, not 224}}}

test pinaccess-7.20 {one mirrored placement more or fewer than half fails} -body {
    list [::brenk::pinaccess::record_faults [altered $record7 mirror a {111 {}}] d1 {a q} 224] \
        [::brenk::pinaccess::record_faults [altered $record7 mirror q {113 {}}] d1 {a q} 224]
} -result {{{compares 111 mirrored placements of pin a, not 112}} {{compares 113 mirrored placements of pin q, not 112}}}

test pinaccess-7.21 {a pin missing from the record, or one the cell lacks, fails} -body {
    list [::brenk::pinaccess::record_faults $record7 d1 {a b q} 224] \
        [::brenk::pinaccess::record_faults $record7 d1 {q} 224]
} -result {{{has no mirror line for pin b} {compares 448 pin placements with the check's runs, not 672}} {{names pin a, which is no signal pin} {compares 448 pin placements with the check's runs, not 224}}}

test pinaccess-7.22 {a record whose check's runs gave other points fails} -body {
    ::brenk::pinaccess::record_faults [altered $record7 check {448 {q:FN:2:0}}] d1 {a q} 224
} -result {{shows the check's runs giving other points for q:FN:2:0}}

test pinaccess-7.23 {a pin keeps its mirrored placements only where the record shows a difference} -body {
    ::brenk::pinaccess::runs {q a} $record7
} -result {{q 1} {a 0}}

test pinaccess-7.24 {a pin without a mirror line gets no run} -body {
    ::brenk::pinaccess::runs {a b} $record7
} -returnCodes error -result {record has no mirror line for pin b}

test pinaccess-7.25 {the digest is SHA-256} -body {
    ::brenk::pinaccess::sha256 abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test pinaccess-7.26 {the digest follows the macro, the track file and the layout code} -body {
    set lefFolder [file join $scratch 7.26]
    set text [contents [file join $root lef brk_c2a_x1.lef]]
    write [file join $lefFolder brk_c2a_x1.lef] $text
    set first [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder $platformTracks]
    set again [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder $platformTracks]
    set tracks [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder \
        [write [file join $scratch 7.26.tcl] "[contents $platformTracks]\n"]]
    write [file join $lefFolder brk_c2a_x1.lef] [string map {"RECT 0.000 3.560" "RECT 0.005 3.560"} $text]
    set macro [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder $platformTracks]
    write [file join $lefFolder brk_c2a_x1.lef] [regsub {brenkSites \d+} $text {brenkSites 99}]
    set property [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder $platformTracks]
    set body [info body ::brenk::pinaccess::phases]
    proc ::brenk::pinaccess::phases {grid} "$body\n"
    set code [::brenk::pinaccess::digest brk_c2a_x1 $lefFolder $platformTracks]
    proc ::brenk::pinaccess::phases {grid} $body
    list [expr {$again eq $first}] [expr {$tracks ne $first}] [expr {$macro ne $first}] \
        [expr {$property eq $first}] [expr {$code ne $first}]
} -result {1 1 1 1 1}

test pinaccess-7.27 {a digest without its track file or openroad fails} -body {
    set path $env(PATH)
    set env(PATH) /nonexistent
    catch {::brenk::pinaccess::digest brk_c2a_x1 [file join $root lef] $platformTracks} noTool
    set env(PATH) $path
    catch {::brenk::pinaccess::digest brk_c2a_x1 [file join $root lef] \
               [file join $scratch none.tcl]} noTracks
    list $noTool [string match {track file * cannot be read} $noTracks]
} -result {{openroad is not on PATH} 1}

test pinaccess-7.29 {a record of other inputs is refused with every fault} -body {
    set folder [file join $scratch 7.29]
    write [file join $folder brk_c2a_x1.txt] $recordText
    ::brenk::pinaccess::record brk_c2a_x1 [file join $root lef] $platformTracks $folder
} -returnCodes error -match glob -result {mirror record */brk_c2a_x1.txt is stale (make pinaccess-mirror writes it anew), has no mirror line for pin b, compares 448 pin placements with the check's runs, not 672}

test pinaccess-7.30 {a procedure's text keeps its defaults} -body {
    proc ::brenk::pinaccess::sample_proc {first {second 2}} {return $first}
    ::brenk::pinaccess::source_text ::brenk::pinaccess::sample_proc
} -cleanup {
    rename ::brenk::pinaccess::sample_proc {}
} -result {proc ::brenk::pinaccess::sample_proc {first {second 2}} {return $first}}

test pinaccess-7.31 {FN stands in N's row and S in that of FS, and N has no partner} -body {
    list [::brenk::pinaccess::partner_key $grid7 1440 {FN 0 3}] \
        [::brenk::pinaccess::partner_key $grid7 1440 {S 1 8}] \
        [catch {::brenk::pinaccess::partner_key $grid7 1440 {N 0 0}} message] $message
} -result {{N 4 3} {FS 3 8} 1 {N is no mirrored orientation}}

test pinaccess-7.32 {an OpenROAD version of no line or of two lines fails} -body {
    set folder [file join $scratch 7.32]
    set messages {}
    foreach said {"" "26Q2\\nextra"} {
        write [file join $folder openroad] "#!/bin/sh\nprintf '$said'\n"
        file attributes [file join $folder openroad] -permissions 0755
        set path $env(PATH)
        set env(PATH) $folder
        catch {::brenk::pinaccess::openroad_version} message
        set env(PATH) $path
        lappend messages $message
    }
    set messages
} -result {{openroad -version gave ""} {openroad -version gave "26Q2
extra"}}

test pinaccess-7.28 {-pins and -records are not given together} -body {
    ::brenk::pinaccess::main [list -pins a -records $records]
} -returnCodes error -result {-pins and -records exclude each other}

# ----------------------------------------------------------------------------
# OpenROAD
# ----------------------------------------------------------------------------

test pinaccess-6.1 {a pin under Metal2 fails with the router's error} -body {
    set lefFolder [file join $scratch 6.1 lef]
    write [file join $lefFolder brk_blocked_x1.lef] $blockedText
    ::brenk::pinaccess::check brk_blocked_x1 $lefFolder $blockTracks \
        [file join $scratch 6.1 run] $threads 2 2
} -returnCodes error -match glob -result {openroad failed: \[ERROR DRT-0073\] No access point for u[0-3]/a (brk_blocked_x1__pa[0-3]).*}

test pinaccess-6.2 {openroad missing from PATH fails} -body {
    set folder [file join $scratch 6.2]
    ::brenk::pinaccess::layout brk_c2_x1 [file join $root lef] $blockTracks $folder 1
    set path $env(PATH)
    set env(PATH) /nonexistent
    catch {::brenk::pinaccess::run $folder} message
    set env(PATH) $path
    set message
} -result {openroad is not on PATH}

test pinaccess-6.3 {every release cell on the block's tracks} -body {
    lassign [::brenk::pinaccess::check $release [file join $root lef] $blockTracks \
                 [file join $scratch 6.3] $threads 2 2] result failures
    list [dict keys $result] $failures
} -result [list $release {}]

# The router's on-track points of each cell's first, unmirrored placement
# against the tracks that the LEF property states, as a second computation
# of them. Placements are numbered across all cells.
test pinaccess-6.5 {the router reaches each pin on the tracks the LEF states} -body {
    set folder [file join $scratch 6.5]
    ::brenk::pinaccess::check $release [file join $root lef] $blockTracks $folder $threads 2 2
    lassign [::brenk::pinaccess::read_log [contents [file join $folder openroad.log]]] \
        instances points
    set mismatches {}
    foreach cell $release {
        set text [contents [file join $root lef $cell.lef]]
        regexp {PROPERTY brenkPinTracks "([^"]*)"} $text -> stated
        foreach item [split $stated " "] {
            lassign [split $item :] pin list
            set tracks [lsort -unique [lmap point [split $list ,] {lindex [split $point @] 0}]]
            set reached {}
            set first [lindex [lsort -dictionary [dict keys $instances ${cell}__pa*]] 0]
            lassign [dict get $instances $first] - x0
            foreach point [dict get $points $first] {
                lassign $point name x
                if {$name eq $pin && ($x0 + $x) % 480 == 0} {
                    lappend reached [format %.2f [expr {$x / 1000.0}]]
                }
            }
            set reached [lsort -unique $reached]
            if {$reached ne $tracks} {
                lappend mismatches "$cell $pin: stated $tracks, reached $reached"
            }
        }
    }
    set mismatches
} -result {}

test pinaccess-6.6 {every release cell has a whole and fresh mirror record} -body {
    set faults {}
    foreach cell $release {
        if {[catch {::brenk::pinaccess::record $cell [file join $root lef] $platformTracks \
                        $records} message]} {
            lappend faults $message
        }
    }
    join $faults "\n"
} -result {}

test pinaccess-6.7 {a pin given to two runs fails} -body {
    ::brenk::pinaccess::check_runs brk_c2a_x1 [file join $root lef] $blockTracks \
        [file join $scratch 6.7] $threads 2 2 {{q 1} {q 0}}
} -returnCodes error -result {pin q of brk_c2a_x1 is in two runs}

test pinaccess-6.8 {a cell without runs fails} -body {
    ::brenk::pinaccess::check_runs brk_c2a_x1 [file join $root lef] $blockTracks \
        [file join $scratch 6.8] $threads 2 2 {}
} -returnCodes error -result {no run for brk_c2a_x1}

test pinaccess-6.9 {a record on the block's tracks compares every placement and pin} -body {
    set record [::brenk::pinaccess::compare brk_c2a_x1 [file join $root lef] $blockTracks \
                    [file join $scratch 6.9] $threads]
    list [dict get $record placements] [dict get $record mirror] [dict get $record check] \
        [expr {[dict get $record digest] eq [::brenk::pinaccess::digest brk_c2a_x1 \
                                                [file join $root lef] $blockTracks]}]
} -result {4 {a {2 {}} b {2 {}} q {2 {}}} {12 {}} 1}

test pinaccess-6.10 {the record writer refuses a thread count of zero} -body {
    ::brenk::pinaccess::mirror_main {-threads 0}
} -returnCodes error -result {-threads wants a whole number}

# One run per pin, and the mirrored placements only for the pins whose
# record shows them to give other points. Each cell's time is printed.
test pinaccess-6.4 {every release cell on the platform's own tracks} -body {
    set cells {}
    set all {}
    foreach cell $release {
        set start [clock milliseconds]
        lassign [::brenk::pinaccess::macro [file join $root lef $cell.lef] $cell] - - pins
        set runs [::brenk::pinaccess::runs $pins \
            [::brenk::pinaccess::record $cell [file join $root lef] $platformTracks $records]]
        lassign [::brenk::pinaccess::check_runs $cell [file join $root lef] $platformTracks \
                     [file join $scratch 6.4 $cell] $threads 2 0 $runs] result failures
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set placements [lmap pin $pins {lindex [dict get $result $cell $pin] 3}]
        puts [format "timing: pin access of %s on the platform's tracks, %s placements\
            of pins %s, %.1f s on %d threads" $cell [join $placements /] [join $pins /] \
            $seconds $threads]
        flush stdout
        lappend cells {*}[dict keys $result]
        lappend all {*}$failures
    }
    list $cells $all
} -result [list $release {}]

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
