# ============================================================================
# pinaccess.test   Tests of the OpenROAD pin-access check
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root route pinaccess.tcl]
source [file join $root tests helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_pinaccesstest_[pid]]
set platformTracks [file join [::brenk::pinaccess::platform] make_tracks.tcl]
set blockTracks    [file join $root route tracks.tcl]
set release        [::brenk::pinaccess::release_cells [file join $root cells release.tcl]]
set threads        [exec nproc]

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

# One OpenROAD run per cell, so that each cell's time is printed
test pinaccess-6.4 {every release cell on the platform's own tracks} -body {
    set cells {}
    set all {}
    foreach cell $release {
        set start [clock milliseconds]
        lassign [::brenk::pinaccess::check $cell [file join $root lef] $platformTracks \
                     [file join $scratch 6.4 $cell] $threads 2 0] result failures
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set placements [lindex [dict get $result $cell] 1 3]
        puts [format "timing: pin access of %s on the platform's tracks, %d placements,\
            %.1f s on %d threads" $cell $placements $seconds $threads]
        lappend cells {*}[dict keys $result]
        lappend all {*}$failures
    }
    list $cells $all
} -result [list $release {}]

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
