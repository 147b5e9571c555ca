# ============================================================================
# mirror.tcl   Records of pin access in mirrored placements
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] pinaccess.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl brenk files.tcl]

# ----------------------------------------------------------------------------
# Points in the cell's frame
# ----------------------------------------------------------------------------

# Points of one run by placement and pin, as {orientation phase row} ->
# pin -> sorted {x y} in nm from the cell's own origin. A mirrored
# placement's x is turned back, and y needs nothing because FN keeps the
# row's y and S keeps that of FS. Every pin of a placement is listed, with
# no points if it has none.
proc ::brenk::pinaccess::frame_points {plan instances points width} {
    set frame [dict create]
    dict for {cell masters} $plan {
        dict for {master info} $masters {
            lassign $info instance orient pins phase row
            if {![dict exists $instances $master]} {
                error "log does not place $master"
            }
            set found [dict create]
            foreach pin $pins {
                dict set found $pin {}
            }
            if {[dict exists $points $master]} {
                foreach point [dict get $points $master] {
                    lassign $point pin x y
                    if {$pin ni $pins} {
                        error "log gives $master an access point on $pin, which is no signal pin"
                    }
                    if {$orient in {FN S}} {
                        set x [expr {$width - $x}]
                    }
                    dict lappend found $pin [list $x $y]
                }
            }
            dict for {pin list} $found {
                dict set found $pin [lsort -index 1 -integer [lsort -index 0 -integer $list]]
            }
            set key [list $orient $phase $row]
            if {[dict exists $frame $key]} {
                error "plan places $orient in phase $phase of row $row twice"
            }
            dict set frame $key $found
        }
    }
    return $frame
}

# Key of the unmirrored placement that stands for a mirrored one
proc ::brenk::pinaccess::partner_key {grid width key} {
    lassign $key orient phase row
    switch -- $orient {
        FN      {set unmirrored N}
        S       {set unmirrored FS}
        default {error "$orient is no mirrored orientation"}
    }
    return [list $unmirrored [partner $grid $width $phase] $row]
}

# Mirrored placements whose points differ from their partner's, as
# pin -> {compared differing}, with differing named orientation:phase:row
proc ::brenk::pinaccess::mirror_differences {frame grid width pins} {
    set result [dict create]
    foreach pin $pins {
        dict set result $pin {0 {}}
    }
    foreach key [lsort -dictionary [dict keys $frame]] {
        if {[lindex $key 0] ni {FN S}} continue
        set other [partner_key $grid $width $key]
        if {![dict exists $frame $other]} {
            error "no unmirrored placement [join $other :] for [join $key :]"
        }
        foreach pin $pins {
            lassign [dict get $result $pin] compared differing
            if {![dict exists $frame $key $pin] || ![dict exists $frame $other $pin]
                || [dict get $frame $key $pin] ne [dict get $frame $other $pin]} {
                lappend differing [join $key :]
            }
            dict set result $pin [list [incr compared] $differing]
        }
    }
    return $result
}

# Every placement and pin of the whole run against the placement of the
# check's runs that stands for it: the same one when that pin's run keeps
# the mirrored placements, the partner otherwise. checkFrames holds one
# frame a pin. Returns {compared differing}, with differing named
# pin:orientation:phase:row.
proc ::brenk::pinaccess::check_differences {whole checkFrames runs grid width} {
    set compared 0
    set differing {}
    foreach key [lsort -dictionary [dict keys $whole]] {
        foreach item $runs {
            lassign $item pin mirrored
            set standIn $key
            if {!$mirrored && [lindex $key 0] in {FN S}} {
                set standIn [partner_key $grid $width $key]
            }
            incr compared
            if {![dict exists $whole $key $pin] || ![dict exists $checkFrames $pin $standIn $pin]
                || [dict get $whole $key $pin] ne [dict get $checkFrames $pin $standIn $pin]} {
                lappend differing $pin:[join $key :]
            }
        }
    }
    return [list $compared $differing]
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

# Runs the whole check of a cell in one run, then the check's runs, and
# returns the record of both
proc ::brenk::pinaccess::compare {cell lefFolder tracksPath folder threads} {
    file delete -force $folder
    set digest [digest $cell $lefFolder $tracksPath]
    lassign [macro [file join $lefFolder $cell.lef] $cell] - width pins
    set wholeFolder [file join $folder whole]
    lassign [layout $cell $lefFolder $tracksPath $wholeFolder $threads] plan grid
    lassign [read_log [run $wholeFolder]] instances points
    set whole [frame_points $plan $instances $points $width]

    set mirror [mirror_differences $whole $grid $width $pins]
    set record [dict create digest $digest \
                    placements [dict size $whole] mirror $mirror]
    set runs [runs $pins $record]

    set checkFrames [dict create]
    foreach item $runs {
        lassign $item pin mirrored
        set runFolder [file join $folder $pin]
        lassign [layout $cell $lefFolder $tracksPath $runFolder $threads $pin $mirrored] plan
        lassign [read_log [run $runFolder]] instances points
        dict set checkFrames $pin [frame_points $plan $instances $points $width]
    }
    dict set record check [check_differences $whole $checkFrames $runs $grid $width]
    return $record
}

proc ::brenk::pinaccess::record_text {cell record} {
    set lines [list \
        "# [string repeat = 76]" \
        "# $cell.txt   Written by make pinaccess-mirror, not by hand" \
        "# [string repeat = 76]" \
        "" \
        [format "%-11s %s" digest [dict get $record digest]] \
        [format "%-11s %s" placements [dict get $record placements]]]
    dict for {pin item} [dict get $record mirror] {
        lassign $item compared differing
        lappend lines [string trimright [format "%-11s %-4s %4d %-7s %s" mirror $pin $compared \
            [expr {[llength $differing] ? "differs" : "same"}] $differing]]
    }
    lassign [dict get $record check] compared differing
    lappend lines [string trimright [format "%-11s %9d %-7s %s" check $compared \
        [expr {[llength $differing] ? "differs" : "same"}] $differing]]
    return [join $lines "\n"]\n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::brenk::pinaccess::mirror_main {arguments} {
    variable root
    set options [dict create \
        -cells   [release_cells [file join $root cells release.tcl]] \
        -lef     [file join $root lef] \
        -tracks  [file join [platform] make_tracks.tcl] \
        -run     [file join $root build pinaccess mirror] \
        -out     [file join $root route mirror] \
        -threads 2]
    set options [::brenk::char::options_over $options $arguments]
    if {![string is integer -strict [dict get $options -threads]]
        || [dict get $options -threads] < 1} {
        error "-threads wants a whole number"
    }
    file mkdir [dict get $options -out]
    set failed 0
    foreach cell [dict get $options -cells] {
        set start [clock milliseconds]
        set record [compare $cell [dict get $options -lef] [dict get $options -tracks] \
                        [file join [dict get $options -run] $cell] [dict get $options -threads]]
        set path [file join [dict get $options -out] $cell.txt]
        ::brenk::files::write $path [record_text $cell $record]
        set differing [dict filter [dict get $record mirror] script {pin item} {
            expr {[llength [lindex $item 1]] > 0}
        }]
        puts [format "%s: %d placements in %.1f s, mirrored ones differ for pins {%s}, check %s" \
                  $cell [dict get $record placements] \
                  [expr {([clock milliseconds] - $start) / 1000.0}] [dict keys $differing] \
                  [expr {[llength [lindex [dict get $record check] 1]] ? "differs" : "same"}]]
        if {[llength [lindex [dict get $record check] 1]]} {
            set failed 1
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::pinaccess::mirror_main $::argv} failed]} {
        puts stderr "mirror.tcl: $failed"
        exit 2
    }
    exit $failed
}
