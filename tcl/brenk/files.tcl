# ============================================================================
# files.tcl   Product files and folders replaced whole
# ============================================================================

namespace eval ::brenk::files {}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# write PATH TEXT ?-text|-binary?
# Text is written as UTF-8 with LF line ends, -binary writes the bytes as
# given. The .tmp is deleted only once this call has opened it, because a
# folder of that name would otherwise be deleted with everything in it.
proc ::brenk::files::write {path text {mode -text}} {
    if {$mode ni {-text -binary}} {
        error "bad mode \"$mode\": must be -text or -binary"
    }
    if {$path eq ""} {
        error "no path to write"
    }
    set temporary $path.tmp
    set channel ""
    set opened 0
    try {
        set channel [open $temporary w]
        set opened 1
        if {$mode eq "-binary"} {
            fconfigure $channel -translation binary
        } else {
            fconfigure $channel -translation lf -encoding utf-8
        }
        puts -nonewline $channel $text
        close $channel
        set channel ""

        # Tcl would move the file into a folder of the target's name
        if {[file isdirectory $path]} {
            error "$path is a folder"
        }
        file rename -force $temporary $path
    } on error {message options} {
        if {$channel ne ""} {
            catch {close $channel}
        }
        if {$opened} {
            catch {file delete $temporary}
        }
        return -options $options $message
    }
    return $path
}

# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

# swap STAGING FOLDER
# Puts a fully written staging folder in place of FOLDER. The old folder is
# renamed to FOLDER.old and deleted only once the staging folder has taken
# its name, and it is renamed back if that fails. A leftover FOLDER.old is
# removed first only while FOLDER exists, since after an interrupted swap it
# holds the one whole copy.
proc ::brenk::files::swap {staging folder} {
    if {$staging eq "" || $folder eq ""} {
        error "swap needs a staging folder and a folder"
    }
    set aside $folder.old
    set own [file normalize $staging]
    if {$own in [list [file normalize $folder] [file normalize $aside]]} {
        error "staging folder $staging may not be $folder or $aside"
    }
    if {![file isdirectory $staging]} {
        error "staging folder $staging is missing"
    }

    # Old folder aside
    if {[file exists $folder]} {
        file delete -force $aside
        file rename $folder $aside
    }

    # Staging in place, or the old folder back
    if {[catch {file rename $staging $folder} message options]} {
        if {[file exists $aside] && ![file exists $folder]} {
            if {[catch {file rename $aside $folder} again]} {
                return -options $options \
                    "$message, and $folder could not be restored from $aside: $again"
            }
        }
        return -options $options $message
    }

    # A failure here leaves only a stale FOLDER.old, which the next swap
    # removes, so the swap still counts as done.
    catch {file delete -force $aside}
    return $folder
}
