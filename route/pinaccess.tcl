# ============================================================================
# pinaccess.tcl   OpenROAD pin access of row cells on a track grid
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] char arc.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl brenk release.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl brenk rules.tcl]

namespace eval ::brenk::pinaccess {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    ::brenk::rules::use {site height}

    # Neighbours on either side, and the filler that sets the x phase
    variable left       sg13g2_inv_1
    variable right      sg13g2_nand2_1
    variable filler     sg13g2_fill_1
    variable layers     Metal2-Metal5
}

proc ::brenk::pinaccess::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

proc ::brenk::pinaccess::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc ::brenk::pinaccess::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::brenk::pinaccess::platform {} {
    set flow /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow $::env(FLOW_HOME)
    }
    return [file join $flow platforms ihp-sg13g2]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# make_tracks lines as {layer {xoffset xpitch yoffset ypitch}} in nm
proc ::brenk::pinaccess::tracks {path} {
    set text [read_text $path "track file"]
    set grid [dict create]
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp {^\s*(#|$)} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "make_tracks" || [llength $words] != 10} {
            error "$path line $lineNumber is not a make_tracks line: [string trim $line]"
        }
        set values [dict create]
        foreach {option value} [lrange $words 2 end] {
            if {$option ni {-x_offset -x_pitch -y_offset -y_pitch}
                || ![string is double -strict $value] || $value < 0} {
                error "$path line $lineNumber has \"$option $value\""
            }
            dict set values $option [nm $value]
        }
        if {[dict size $values] != 4} {
            error "$path line $lineNumber lacks an offset or a pitch"
        }
        set layer [lindex $words 1]
        if {[dict exists $grid $layer]} {
            error "$path line $lineNumber repeats $layer"
        }
        dict set grid $layer [list [dict get $values -x_offset] [dict get $values -x_pitch] \
                                  [dict get $values -y_offset] [dict get $values -y_pitch]]
    }
    foreach layer {Metal1 Metal2} {
        if {![dict exists $grid $layer]} {
            error "$path has no tracks for $layer"
        }
        lassign [dict get $grid $layer] - xpitch - ypitch
        if {$xpitch <= 0 || $ypitch <= 0} {
            error "$path gives $layer a pitch of zero"
        }
    }
    return $grid
}

# Cell names of the release file's generator calls
proc ::brenk::pinaccess::release_cells {path} {
    return [::brenk::release::cells $path]
}

# Width in nm of a kit cell, from the kit's LEF
proc ::brenk::pinaccess::kit_width {path cell} {
    variable site
    set inside 0
    foreach line [split [read_text $path "kit LEF"] "\n"] {
        if {[regexp "^MACRO\\s+$cell\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^END\\s+$cell\\s*\$" $line]} {
            break
        } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s} $line -> width]} {
            if {[string is double -strict $width] && [nm $width] > 0 && [nm $width] % $site == 0} {
                return [nm $width]
            }
            break
        }
    }
    error "kit LEF $path gives no width on the site grid for $cell"
}

# The macro's text, width in nm and signal pins
proc ::brenk::pinaccess::macro {path cell} {
    variable height
    variable site
    set text [read_text $path "LEF"]
    set lines [split $text "\n"]
    set first [lsearch -regexp $lines "^MACRO\\s+$cell\\s*\$"]
    set last [lsearch -regexp $lines "^END\\s+$cell\\s*\$"]
    if {$first < 0 || $last < $first} {
        error "LEF $path has no macro $cell"
    }
    set body [join [lsearch -all -inline -not -regexp [lrange $lines $first $last] \
                        {^\s*PROPERTY\s}] "\n"]
    if {![regexp {(?n)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width rowHeight]
        || ![string is double -strict $width] || ![string is double -strict $rowHeight]} {
        error "macro $cell has no size"
    }
    set width [nm $width]
    if {[nm $rowHeight] != $height || $width <= 0 || $width % $site} {
        error "macro $cell is not a row cell of CoreSite"
    }
    set pins {}
    set pin ""
    foreach line [split $body "\n"] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} continue
        if {$pin ne "" && [regexp {^\s*USE\s+SIGNAL\s*;} $line]} {
            lappend pins $pin
            set pin ""
        }
    }
    if {![llength $pins]} {
        error "macro $cell has no signal pin"
    }
    return [list $body $width $pins]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Phases of the cell against the tracks: x against Metal2, y against
# Metal1, each orientation in every y phase. Rows start on a track line.
proc ::brenk::pinaccess::phases {grid} {
    variable site
    variable height
    lassign [dict get $grid Metal2] - xpitch
    lassign [dict get $grid Metal1] - - - ypitch
    set xCount [expr {$xpitch / [gcd $site $xpitch]}]
    set yCount [expr {$ypitch / [gcd $height $ypitch]}]
    return [list $xCount $yCount]
}

# x phase of the unmirrored placement whose Metal2 tracks lie, in the cell's
# frame, where those of a mirrored placement at this phase lie. The row and
# so the y phase are the same for both.
proc ::brenk::pinaccess::partner {grid width phase} {
    variable site
    lassign [dict get $grid Metal2] offset pitch
    lassign [phases $grid] xCount
    set mirrored [expr {2 * $offset - $phase * $site - $width}]
    for {set candidate 0} {$candidate < $xCount} {incr candidate} {
        if {($candidate * $site - $mirrored) % $pitch == 0} {
            return $candidate
        }
    }
    error "no unmirrored phase matches mirrored phase $phase of a cell $width nm wide"
}

# Writes cells.lef (one master per cell and placement, so that each master
# has one unique instance), design.def and run.tcl into the folder.
# Returns {cell {master {instance orientation pins phase row}} ...}.
# Only the pins named in only get nets, when it is not empty, and the
# mirrored placements (FN and S) are left out when mirrored is 0.
proc ::brenk::pinaccess::layout {cells lefFolder tracksPath folder threads {only {}} {mirrored 1}} {
    variable site
    variable height
    variable left
    variable right
    variable filler
    variable layers

    set grid [tracks $tracksPath]
    lassign [phases $grid] xCount yCount
    set period [expr {$xCount * $site}]
    set kitLef [file join [platform] lef sg13g2_stdcell.lef]
    foreach role {left right filler} name {leftCell rightCell fillCell} size {leftWidth rightWidth fillWidth} {
        set $name [set $role]
        set $size [kit_width $kitLef [set $role]]
    }

    set lefText "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    set components {}
    set nets {}
    set rows {}
    set plan [dict create]
    set macros [dict create]
    foreach cell $cells {
        dict set macros $cell [macro [file join $lefFolder $cell.lef] $cell]
    }
    set rowCount [expr {2 * $yCount}]
    set dieWidth 0
    set index 0
    for {set row 0} {$row < $rowCount} {incr row} {
        set y [expr {$row * $height}]
        set flipped [expr {($row % 2) ^ ($row >= $yCount)}]
        set rowOrient [expr {$flipped ? "FS" : "N"}]
        lappend rows [list $row $y $rowOrient]
        set x 0
        foreach cell $cells {
            lassign [dict get $macros $cell] body width pins
            if {[llength $only]} {
                foreach pin $only {
                    if {$pin ni $pins} {
                        error "macro $cell has no signal pin $pin"
                    }
                }
                set pins [lmap pin $pins {expr {$pin in $only ? $pin : [continue]}}]
            }
            for {set phase 0} {$phase < $xCount} {incr phase} {
                foreach mirror [expr {$mirrored ? {0 1} : {0}}] {
                    set master ${cell}__pa$index
                    set instance u$index
                    append lefText [regsub -all "(?n)^(MACRO|END|  FOREIGN)(\\s+)$cell\\M" \
                                        $body "\\1\\2$master"] "\n"

                    lappend components [list l$index $leftCell $x $y $rowOrient]
                    incr x $leftWidth
                    while {$x % $period != $phase * $site} {
                        lappend components [list f${index}_$x $fillCell $x $y $rowOrient]
                        incr x $fillWidth
                    }
                    set orient $rowOrient
                    if {$mirror} {
                        set orient [expr {$flipped ? "S" : "FN"}]
                    }
                    lappend components [list $instance $master $x $y $orient]
                    incr x $width
                    lappend components [list r$index $rightCell $x $y $rowOrient]
                    incr x $rightWidth

                    foreach pin $pins {
                        lappend nets [list n${index}_$pin $instance $pin]
                    }
                    dict set plan $cell $master [list $instance $orient $pins $phase $row]
                    incr index
                }
            }
        }
        set dieWidth [expr {max($dieWidth, $x)}]
    }
    append lefText "END LIBRARY\n"

    set def [list "VERSION 5.8 ;" "DIVIDERCHAR \"/\" ;" "BUSBITCHARS \"\[\]\" ;" \
                 "DESIGN brenk_pinaccess ;" "UNITS DISTANCE MICRONS 1000 ;" \
                 "DIEAREA ( 0 0 ) ( $dieWidth [expr {$rowCount * $height}] ) ;"]
    foreach rowInfo $rows {
        lassign $rowInfo row y rowOrient
        lappend def "ROW row$row CoreSite 0 $y $rowOrient DO [expr {$dieWidth / $site}] BY 1 STEP $site 0 ;"
    }
    lappend def "COMPONENTS [llength $components] ;"
    foreach component $components {
        lassign $component name master x y orient
        lappend def "  - $name $master + PLACED ( $x $y ) $orient ;"
    }
    lappend def "END COMPONENTS" "NETS [llength $nets] ;"
    foreach net $nets {
        lassign $net name instance pin
        lappend def "  - $name ( $instance $pin ) ;"
    }
    lappend def "END NETS" "END DESIGN"

    set platform [platform]
    set script [list \
        "read_lef [file join $platform lef sg13g2_tech.lef]" \
        "read_lef [file join $platform lef sg13g2_stdcell.lef]" \
        "read_lef cells.lef" \
        "read_def design.def" \
        "source [file normalize $tracksPath]" \
        "set_thread_count $threads" \
        "set_routing_layers -signal $layers" \
        "pin_access" \
        "set block \[ord::get_db_block\]" \
        "foreach inst \[\$block getInsts\] \{" \
        "    if \{!\[string match *__pa* \[\[\$inst getMaster\] getName\]\]\} continue" \
        "    puts \"brenk_inst \[\$inst getName\] \[\[\$inst getMaster\] getName\] \[\$inst getLocation\]\"" \
        "\}" \
        "foreach ap \[\$block getAccessPoints\] \{" \
        "    set mterm \[\[\$ap getMPin\] getMTerm\]" \
        "    set master \[\[\$mterm getMaster\] getName\]" \
        "    if \{!\[string match *__pa* \$master\]\} continue" \
        "    puts \"brenk_ap \$master \[\$mterm getName\] \[\$ap getPoint\]\"" \
        "\}" \
        "puts brenk_end"]

    file mkdir $folder
    foreach {name text} [list cells.lef $lefText design.def [join $def "\n"]\n \
                             run.tcl [join $script "\n"]\n] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [list $plan $grid]
}

# ----------------------------------------------------------------------------
# Run and log
# ----------------------------------------------------------------------------

proc ::brenk::pinaccess::run {folder} {
    set openroad [::brenk::char::program openroad]
    if {$openroad eq ""} {
        error "openroad is not on PATH"
    }
    set here [pwd]
    cd $folder
    set code [catch {exec $openroad -no_init -exit run.tcl > openroad.log 2>@1} message]
    cd $here
    set channel [open [file join $folder openroad.log] r]
    set log [read $channel]
    close $channel
    if {$code} {
        set first [lsearch -inline -regexp [split $log "\n"] {^\[ERROR|^Error}]
        if {$first eq ""} {
            set first [lindex [split [string trim $message] "\n"] 0]
        }
        error "openroad failed: $first (log in $folder)"
    }
    return $log
}

# Instances and access points from the log. Any error line fails it, and so
# does a brenk_ line of the wrong shape or a log without its end line.
proc ::brenk::pinaccess::read_log {log} {
    set instances [dict create]
    set points [dict create]
    set ended 0
    set lineNumber 0
    foreach line [split $log "\n"] {
        incr lineNumber
        if {[regexp {^\s*\[ERROR|^\s*Error\M} $line]} {
            error "openroad, line $lineNumber: [string trim $line]"
        }
        if {![regexp {^brenk_} $line]} continue
        if {$ended} {
            error "line $lineNumber comes after the end line: $line"
        }
        if {$line eq "brenk_end"} {
            set ended 1
        } elseif {[regexp {^brenk_inst (\S+) (\S+) (-?\d+) (-?\d+)$} $line -> name master x y]} {
            if {[dict exists $instances $master]} {
                error "line $lineNumber places $master twice"
            }
            dict set instances $master [list $name $x $y]
        } elseif {[regexp {^brenk_ap (\S+) (\S+) (-?\d+) (-?\d+)$} $line -> master pin x y]} {
            dict lappend points $master [list $pin $x $y]
        } else {
            error "line $lineNumber cannot be read: $line"
        }
    }
    if {!$ended} {
        error "log has no end line"
    }
    return [list $instances $points]
}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

# Per cell and pin: {least onTrackLeast master placements mean}. Access
# points are given relative to the placed instance's origin.
proc ::brenk::pinaccess::count {plan grid instances points} {
    lassign [dict get $grid Metal2] xoffset xpitch
    set summary [dict create]
    dict for {cell masters} $plan {
        dict for {master info} $masters {
            lassign $info instance orient pins
            if {![dict exists $instances $master]} {
                error "log does not place $master"
            }
            lassign [dict get $instances $master] - x0
            set counts [dict create]
            set onTrack [dict create]
            foreach pin $pins {
                dict set counts $pin 0
                dict set onTrack $pin 0
            }
            if {[dict exists $points $master]} {
                foreach point [dict get $points $master] {
                    lassign $point pin x
                    if {$pin ni $pins} {
                        error "log gives $master an access point on $pin, which is no signal pin"
                    }
                    dict incr counts $pin
                    if {($x0 + $x - $xoffset) % $xpitch == 0} {
                        dict incr onTrack $pin
                    }
                }
            }
            foreach pin $pins {
                set number [dict get $counts $pin]
                set onNumber [dict get $onTrack $pin]
                if {![dict exists $summary $cell $pin]} {
                    dict set summary $cell $pin [list $number $onNumber $master 1 $number]
                    continue
                }
                lassign [dict get $summary $cell $pin] least onLeast worst placements total
                if {$number < $least} {
                    set least $number
                    set worst $master
                }
                set onLeast [expr {min($onLeast, $onNumber)}]
                dict set summary $cell $pin [list $least $onLeast $worst \
                    [expr {$placements + 1}] [expr {$total + $number}]]
            }
        }
    }
    set result [dict create]
    dict for {cell pinData} $summary {
        dict for {pin values} $pinData {
            lassign $values least onLeast worst placements total
            dict set result $cell $pin [list $least $onLeast $worst $placements \
                [expr {double($total) / $placements}]]
        }
    }
    return $result
}

# Failures against the least counts, one line each
proc ::brenk::pinaccess::judge {result least onTrack} {
    set failures {}
    dict for {cell pinData} $result {
        dict for {pin values} $pinData {
            lassign $values number onNumber worst
            if {$number < $least} {
                lappend failures "$cell pin $pin has $number access points in $worst (at least $least)"
            }
            if {$onNumber < $onTrack} {
                lappend failures "$cell pin $pin has $onNumber access points on a Metal2 track (at least $onTrack)"
            }
        }
    }
    return $failures
}

proc ::brenk::pinaccess::check {cells lefFolder tracksPath folder threads least onTrack {only {}}} {
    file delete -force $folder
    lassign [layout $cells $lefFolder $tracksPath $folder $threads $only] plan grid
    lassign [read_log [run $folder]] instances points
    set result [count $plan $grid $instances $points]
    return [list $result [judge $result $least $onTrack]]
}

# One cell in several runs, each a list {pins mirrored}, in a folder each.
# Returns the counts, the failures and the seconds of each run by its pins.
proc ::brenk::pinaccess::check_runs {cell lefFolder tracksPath folder threads least onTrack runs} {
    file delete -force $folder
    if {![llength $runs]} {
        error "no run for $cell"
    }
    set result [dict create]
    set times [dict create]
    foreach item $runs {
        set start [clock milliseconds]
        lassign $item pins mirrored
        set runFolder [file join $folder [join $pins _]]
        lassign [layout $cell $lefFolder $tracksPath $runFolder $threads $pins $mirrored] plan grid
        lassign [read_log [run $runFolder]] instances points
        dict for {pin values} [dict get [count $plan $grid $instances $points] $cell] {
            if {[dict exists $result $cell $pin]} {
                error "pin $pin of $cell is in two runs"
            }
            dict set result $cell $pin $values
        }
        dict set times $pins [expr {([clock milliseconds] - $start) / 1000.0}]
    }
    return [list $result [judge $result $least $onTrack] $times]
}

# ----------------------------------------------------------------------------
# Mirror records
# ----------------------------------------------------------------------------

# A procedure as source text, with its defaults
proc ::brenk::pinaccess::source_text {name} {
    set arguments {}
    foreach argument [info args $name] {
        if {[info default $name $argument value]} {
            lappend arguments [list $argument $value]
        } else {
            lappend arguments $argument
        }
    }
    return [list proc $name $arguments [info body $name]]
}

proc ::brenk::pinaccess::openroad_version {} {
    set openroad [::brenk::char::program openroad]
    if {$openroad eq ""} {
        error "openroad is not on PATH"
    }
    set version [string trim [exec $openroad -version 2>@1]]
    if {$version eq "" || [llength [split $version "\n"]] != 1} {
        error "openroad -version gave \"$version\""
    }
    return $version
}

proc ::brenk::pinaccess::sha256 {text} {
    if {![regexp {^([0-9a-f]{64})\s} [exec sha256sum << $text] -> hex]} {
        error "sha256sum gave no digest"
    }
    return $hex
}

# Digest of what decides the router's answer on one cell: its macro, the
# kit's LEF, the track file, the code that lays out and runs the placements
# and OpenROAD's version
proc ::brenk::pinaccess::digest {cell lefFolder tracksPath} {
    variable site
    variable height
    variable left
    variable right
    variable filler
    variable layers
    lassign [macro [file join $lefFolder $cell.lef] $cell] body
    set parts [list macro $body]
    foreach name {sg13g2_tech.lef sg13g2_stdcell.lef} {
        lappend parts $name [read_text [file join [platform] lef $name] "kit LEF"]
    }
    lappend parts tracks [read_text $tracksPath "track file"]
    foreach name {nm gcd tracks kit_width macro phases partner layout run read_log count
                  check_runs runs} {
        lappend parts $name [source_text ::brenk::pinaccess::$name]
    }
    lappend parts cells [list $site $height $left $right $filler $layers]
    lappend parts openroad [openroad_version]
    return [sha256 $parts]
}

# A record as {digest HEX placements N mirror {pin {compared differing}}
# check {compared differing}}. Mirrored placements are named
# orientation:phase:row, and the check's as pin:orientation:phase:row.
proc ::brenk::pinaccess::read_record {path} {
    set text [read_text $path "mirror record"]
    set record [dict create mirror [dict create]]
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp {^\s*(#|$)} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set fault ""
        switch -- $key {
            digest {
                if {[llength $words] != 2 || ![regexp {^[0-9a-f]{64}$} [lindex $words 1]]} {
                    set fault "cannot be read"
                } elseif {[dict exists $record digest]} {
                    set fault "repeats the digest"
                } else {
                    dict set record digest [lindex $words 1]
                }
            }
            placements {
                if {[llength $words] != 2 || ![regexp {^[1-9]\d*$} [lindex $words 1]]} {
                    set fault "cannot be read"
                } elseif {[dict exists $record placements]} {
                    set fault "repeats the placement count"
                } else {
                    dict set record placements [lindex $words 1]
                }
            }
            mirror - check {
                if {$key eq "mirror"} {
                    set pin [lindex $words 1]
                    set words [lrange $words 1 end]
                    set token {^(FN|S):\d+:\d+$}
                } else {
                    set token {^[^:]+:(N|FS|FN|S):\d+:\d+$}
                }
                lassign $words - compared verdict
                set differing [lrange $words 3 end]
                set bad [lsearch -all -not -regexp $differing $token]
                if {![regexp {^[1-9]\d*$} $compared] || $verdict ni {same differs}
                    || ($verdict eq "same") != ([llength $differing] == 0) || [llength $bad]} {
                    set fault "cannot be read"
                } elseif {$key eq "mirror" && [dict exists $record mirror $pin]} {
                    set fault "repeats pin $pin"
                } elseif {$key eq "check" && [dict exists $record check]} {
                    set fault "repeats the check"
                } elseif {$key eq "mirror"} {
                    dict set record mirror $pin [list $compared $differing]
                } else {
                    dict set record check [list $compared $differing]
                }
            }
            default {
                set fault "cannot be read"
            }
        }
        if {$fault ne ""} {
            error "$path line $lineNumber $fault: [string trim $line]"
        }
    }
    foreach {key what} {digest "digest" placements "placement count" check "check line"} {
        if {![dict exists $record $key]} {
            error "$path has no $what"
        }
    }
    if {![dict size [dict get $record mirror]]} {
        error "$path has no mirror line"
    }
    return $record
}

# Failures of a record against the cell as it is now, each a line
proc ::brenk::pinaccess::record_faults {record digest pins placements} {
    set faults {}
    if {[dict get $record digest] ne $digest} {
        lappend faults "is stale (make pinaccess-mirror writes it anew)"
    }
    if {[dict get $record placements] != $placements} {
        lappend faults "holds [dict get $record placements] placements, not $placements"
    }
    foreach pin $pins {
        if {![dict exists $record mirror $pin]} {
            lappend faults "has no mirror line for pin $pin"
        } elseif {[lindex [dict get $record mirror $pin] 0] != $placements / 2} {
            lappend faults "compares [lindex [dict get $record mirror $pin] 0] mirrored\
                placements of pin $pin, not [expr {$placements / 2}]"
        }
    }
    foreach pin [dict keys [dict get $record mirror]] {
        if {$pin ni $pins} {
            lappend faults "names pin $pin, which is no signal pin"
        }
    }
    lassign [dict get $record check] compared differing
    if {$compared != $placements * [llength $pins]} {
        lappend faults "compares $compared pin placements with the check's runs,\
            not [expr {$placements * [llength $pins]}]"
    }
    if {[llength $differing]} {
        lappend faults "shows the check's runs giving other points for $differing"
    }
    return $faults
}

# The record of one cell, which must be whole and fresh
proc ::brenk::pinaccess::record {cell lefFolder tracksPath recordFolder} {
    set path [file join $recordFolder $cell.txt]
    set record [read_record $path]
    lassign [macro [file join $lefFolder $cell.lef] $cell] - - pins
    lassign [phases [tracks $tracksPath]] xCount yCount
    set faults [record_faults $record [digest $cell $lefFolder $tracksPath] $pins \
                    [expr {4 * $xCount * $yCount}]]
    if {[llength $faults]} {
        error "mirror record $path [join $faults {, }]"
    }
    return $record
}

# The check's runs of a cell: one a pin, each with the mirrored placements
# only when the record shows that they give other points for that pin
proc ::brenk::pinaccess::runs {pins record} {
    return [lmap pin $pins {
        if {![dict exists $record mirror $pin]} {
            error "record has no mirror line for pin $pin"
        }
        list $pin [expr {[llength [lindex [dict get $record mirror $pin] 1]] > 0}]
    }]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::brenk::pinaccess::main {arguments} {
    variable root
    set options [dict create \
        -cells    [release_cells [file join $root cells release.tcl]] \
        -lef      [file join $root lef] \
        -tracks   [file join [platform] make_tracks.tcl] \
        -run      [file join $root build pinaccess] \
        -threads  2 \
        -least    2 \
        -on_track 0 \
        -pins     {} \
        -records  {}]
    set options [::brenk::char::options_over $options $arguments]
    foreach option {-threads -least -on_track} {
        if {![string is integer -strict [dict get $options $option]]
            || [dict get $options $option] < 0} {
            error "$option wants a whole number"
        }
    }
    foreach option {cells lef tracks run threads least on_track pins records} {
        set $option [dict get $options -$option]
    }
    if {$records ne "" && [llength $pins]} {
        error "-pins and -records exclude each other"
    }
    set start [clock milliseconds]
    set times [dict create]
    if {$records eq ""} {
        lassign [check $cells $lef $tracks $run $threads $least $on_track $pins] result failures
    } else {
        set result [dict create]
        set failures {}
        foreach cell $cells {
            lassign [macro [file join $lef $cell.lef] $cell] - - cellPins
            lassign [check_runs $cell $lef $tracks [file join $run $cell] $threads $least \
                         $on_track [runs $cellPins [record $cell $lef $tracks $records]]] \
                cellResult cellFailures cellTimes
            set result [dict merge $result $cellResult]
            lappend failures {*}$cellFailures
            dict set times $cell $cellTimes
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Seconds are those of the pin's own run
    puts [format "%-14s %-4s %10s %6s %9s %8s %8s" cell pin placements least on_track mean seconds]
    set count 0
    dict for {cell pinData} $result {
        dict for {pin values} $pinData {
            lassign $values number onNumber worst placements mean
            set runSeconds -
            if {[dict exists $times $cell $pin]} {
                set runSeconds [format %.1f [dict get $times $cell $pin]]
            }
            puts [format "%-14s %-4s %10d %6d %9d %8.2f %8s" $cell $pin $placements \
                      $number $onNumber $mean $runSeconds]
            incr count $placements
        }
    }
    puts [format "%.1f s for %d pin placements on %d threads, %.3f s each" \
              $seconds $count $threads [expr {$seconds / $count}]]
    foreach failure $failures {
        puts stderr $failure
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::pinaccess::main $::argv} failed]} {
        puts stderr "pinaccess.tcl: $failed"
        exit 2
    }
    exit $failed
}
