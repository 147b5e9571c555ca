# ============================================================================
# faults.test   One-cell fault build and the fault patches
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_faults_test_[pid]]

# Files of an earlier full build, which the one-cell build must leave alone
set earlier {
    build/cells.stamp
    build/extract.stamp
    build/char.stamp
    build/views.stamp
    build/cells/brk_c2a_x1/brk_c2a_x1.gds
    build/extracted/brk_c2_x1.spice
    build/char/brk_c2_x1.tcl
    build/views/lib/brenk_typ_1p20V_25C.lib
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Every file under the folder, relative to it
proc files {folder} {
    set found {}
    set queue [list $folder]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach path [lsort [glob -nocomplain -directory $current *]] {
            if {[file isdirectory $path]} {
                lappend queue $path
            } else {
                lappend found [string range $path [string length $folder/] end]
            }
        }
    }
    return $found
}

proc snapshot {folder} {
    set state {}
    foreach name [files $folder] {
        set path [file join $folder $name]
        dict set state $name [list [file mtime $path] [contents $path]]
    }
    return $state
}

# Paths added, removed or rewritten between two snapshots
proc changed {before after} {
    set paths {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]
                || [dict get $before $name] ne [dict get $after $name]} {
            lappend paths $name
        }
    }
    return $paths
}

# A copy of what the one-cell build reads, beside an earlier build. char/
# and signoff/ are left out, and signoff and ngspice on PATH are stand-ins
# that leave a mark and fail. Every file is dated an hour back, so that a
# rewrite with the same text still shows.
proc project {} {
    file delete -force $::scratch
    set copy [file join $::scratch project]
    file mkdir $copy
    foreach part {Makefile brenk.tcl cells tcl} {
        file copy [file join $::root $part] $copy
    }
    foreach path $::earlier {
        write [file join $copy $path] "earlier build\n"
    }
    set old [expr {[clock seconds] - 3600}]
    foreach name [files $copy] {
        file mtime [file join $copy $name] $old
    }

    set bin [file join $::scratch bin]
    foreach tool {signoff ngspice} {
        set path [write [file join $bin $tool] \
            "#!/bin/sh\necho $tool >> [file join $::scratch started]\nexit 1\n"]
        file attributes $path -permissions 0755
    }
    return $copy
}

# make cell in the copy, as {status output}
proc build {copy args} {
    set path [file join $::scratch bin]:$::env(PATH)
    set status 0
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH=$path \
                    make --no-print-directory -C $copy cell {*}$args \
                    </dev/null 2>@1} said options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $said]
        }
        set status [lindex $code 2]
    }
    return [list $status $said]
}

# The tools the build started
proc started {} {
    set path [file join $::scratch started]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trim [contents $path]] "\n"]
}

# ----------------------------------------------------------------------------
# One-cell build
# ----------------------------------------------------------------------------

test faults-1.1 {make cell rebuilds one cell and leaves the rest of the build alone} -setup {
    set copy [project]
    set before [snapshot $copy]
} -body {
    set start [clock milliseconds]
    lassign [build $copy CELL=brk_c2_x1] status said
    puts [format "timing: make cell CELL=brk_c2_x1, %.1f s" \
              [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$status ne "0"} {
        puts $said
    }
    set written [changed $before [snapshot $copy]]
    list $status \
        [lsearch -all -inline -not -glob $written build/cells/brk_c2_x1/*] \
        [lmap type {gds mag cdl} {
            expr {"build/cells/brk_c2_x1/brk_c2_x1.$type" in $written}
        }] \
        [started] [file exists [file join $copy char]]
} -cleanup {
    file delete -force $scratch
} -result {0 {} {1 1 1} {} 0}

test faults-1.2 {make cell refuses a cell that the release file does not build} -setup {
    set copy [project]
    set before [snapshot $copy]
} -body {
    lassign [build $copy CELL=brk_c9_x1] status said
    list [expr {$status != 0}] \
        [lsearch -all -inline -glob [split $said "\n"] make_cell.tcl:*] \
        [changed $before [snapshot $copy]] [started]
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {{make_cell.tcl: brk_c9_x1 is not a cell of */cells/release.tcl (cells: brk_c2_x1*)}} {} {}}

test faults-1.3 {make cell with no cell name stops before Magic} -setup {
    set copy [project]
} -body {
    build $copy
} -cleanup {
    file delete -force $scratch
} -match glob -result {2 {usage: make cell CELL=NAME*}}

# ----------------------------------------------------------------------------
# Fault patches
# ----------------------------------------------------------------------------

test faults-2.1 {every fault patch opens by saying it is a deliberate test bug} -body {
    set patches [glob -nocomplain -directory [file join $root tests faults] *.patch]
    set unmarked [lmap path $patches {
        set first [lindex [split [contents $path] "\n"] 0]
        if {[string match -nocase "*deliberate test bug*" $first]} continue
        file tail $path
    }]
    list [expr {[llength $patches] > 0}] $unmarked
} -result {1 {}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
