# ============================================================================
# files.test   Tests of the file writer and the folder swap
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk files.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_files_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Every file under a folder with its content, by relative path
proc tree {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        set name [file tail $path]
        if {[file isdirectory $path]} {
            foreach {inner content} [tree $path] {
                lappend found $name/$inner $content
            }
        } else {
            lappend found $name [slurp $path]
        }
    }
    lsort -stride 2 $found
}

# A fresh case folder under the scratch folder
proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ----------------------------------------------------------------------------
# write
# ----------------------------------------------------------------------------

test files-1.1 {a new file holds the text and no .tmp is left} -body {
    set path [file join [fresh new] cell.lib]
    brenk::files::write $path "library (x) \{\n\}\n"
    list [slurp $path] [file exists $path.tmp]
} -result [list "library (x) \{\n\}\n" 0]

test files-1.2 {an old file is replaced whole} -body {
    set path [file join [fresh replace] cell.v]
    spill $path "old text that is longer than the new one\n"
    brenk::files::write $path "new\n"
    list [slurp $path] [file exists $path.tmp]
} -result [list "new\n" 0]

test files-1.3 {text is UTF-8 with LF line ends} -body {
    set path [file join [fresh text] note.txt]
    brenk::files::write $path "0.5 \u00b5m\n"
    slurp $path
} -result "0.5 \xc2\xb5m\n"

test files-1.4 {-binary writes the bytes as given} -body {
    set path [file join [fresh binary] copy.cdl]
    brenk::files::write $path "a\r\nb\xff" -binary
    slurp $path
} -result "a\r\nb\xff"

test files-1.5 {a stale .tmp is overwritten and goes} -body {
    set path [file join [fresh stale] cell.lef]
    spill $path.tmp "half written"
    brenk::files::write $path "whole\n"
    list [slurp $path] [file exists $path.tmp]
} -result [list "whole\n" 0]

test files-2.1 {a full disk keeps the old file and leaves no .tmp} -body {
    if {![file writable /dev/full]} {
        error "/dev/full is needed to fill the disk"
    }
    set path [file join [fresh full] cell.lib]
    spill $path "old\n"
    file link -symbolic $path.tmp /dev/full
    set code [catch {brenk::files::write $path [string repeat "x" 100000]} message]
    list $code [string match -nocase "*no space left on device*" $message] [slurp $path] \
        [file exists $path.tmp] [file type /dev/full]
} -result [list 1 1 "old\n" 0 characterSpecial]

test files-2.2 {a path that is a folder is refused and left as it was} -body {
    set path [file join [fresh folder] cell.lib]
    spill [file join $path inside.txt] "kept\n"
    set code [catch {brenk::files::write $path "text\n"} message]
    list $code $message [tree $path] [file exists $path.tmp]
} -result [list 1 "[file join $scratch folder cell.lib] is a folder" [list inside.txt "kept\n"] 0]

test files-2.3 {a .tmp that is a folder is refused and not deleted} -body {
    set path [file join [fresh tmpfolder] cell.lib]
    spill $path "old\n"
    spill [file join $path.tmp inside.txt] "kept\n"
    set code [catch {brenk::files::write $path "new\n"} message]
    list $code [string match "couldn't open*" $message] [slurp $path] [tree $path.tmp]
} -result [list 1 1 "old\n" [list inside.txt "kept\n"]]

test files-2.4 {a missing folder fails and leaves nothing} -body {
    set path [file join [fresh missing] absent cell.lib]
    list [catch {brenk::files::write $path "text\n"}] [file exists [file dirname $path]]
} -result {1 0}

test files-2.5 {a missing argument fails} -body {
    brenk::files::write [file join $scratch only_path]
} -returnCodes error -result {wrong # args: should be "brenk::files::write path text ?mode?"}

test files-2.6 {an unknown mode fails before writing} -body {
    set path [file join [fresh mode] cell.lib]
    list [catch {brenk::files::write $path "text\n" -append} message] $message \
        [file exists $path] [file exists $path.tmp]
} -result {1 {bad mode "-append": must be -text or -binary} 0 0}

test files-2.7 {an empty path fails} -body {
    brenk::files::write "" "text\n"
} -returnCodes error -result {no path to write}

# ----------------------------------------------------------------------------
# swap
# ----------------------------------------------------------------------------

test files-3.1 {staging becomes the folder when there was none} -body {
    set base [fresh swap_new]
    spill [file join $base cell.tmp cell.lef] "new\n"
    brenk::files::swap [file join $base cell.tmp] [file join $base cell]
    list [tree $base] [file exists [file join $base cell.old]]
} -result [list [list cell/cell.lef "new\n"] 0]

test files-3.2 {staging replaces the folder, and no old file stays} -body {
    set base [fresh swap_old]
    spill [file join $base cell cell.lef] "old\n"
    spill [file join $base cell cell.gds] "old\n"
    spill [file join $base cell.tmp cell.lef] "new\n"
    brenk::files::swap [file join $base cell.tmp] [file join $base cell]
    tree $base
} -result [list cell/cell.lef "new\n"]

test files-3.3 {a leftover aside folder is removed} -body {
    set base [fresh swap_leftover]
    spill [file join $base cell cell.lef] "old\n"
    spill [file join $base cell.old cell.lef] "older\n"
    spill [file join $base cell.tmp cell.lef] "new\n"
    brenk::files::swap [file join $base cell.tmp] [file join $base cell]
    tree $base
} -result [list cell/cell.lef "new\n"]

test files-3.4 {after an interrupted swap the aside copy stays until staging is in place} -body {
    set base [fresh swap_interrupted]
    spill [file join $base cell.old cell.lef] "old\n"
    spill [file join $base cell.tmp cell.lef] "new\n"
    brenk::files::swap [file join $base cell.tmp] [file join $base cell]
    tree $base
} -result [list cell/cell.lef "new\n"]

test files-4.1 {a missing staging folder keeps the folder whole} -body {
    set base [fresh swap_missing]
    spill [file join $base cell cell.lef] "old\n"
    set code [catch {brenk::files::swap [file join $base cell.tmp] [file join $base cell]} message]
    list $code $message [tree $base]
} -result [list 1 "staging folder [file join $scratch swap_missing cell.tmp] is missing" \
    [list cell/cell.lef "old\n"]]

test files-4.2 {a staging file is refused} -body {
    set base [fresh swap_file]
    spill [file join $base cell cell.lef] "old\n"
    spill [file join $base cell.tmp] "not a folder\n"
    list [catch {brenk::files::swap [file join $base cell.tmp] [file join $base cell]}] [tree $base]
} -result [list 1 [list cell.tmp "not a folder\n" cell/cell.lef "old\n"]]

# The staging folder lies inside the folder, so it moves aside with it and
# the second rename finds nothing.
test files-4.3 {a failed rename puts the old folder back whole} -body {
    set base [fresh swap_back]
    set folder [file join $base cell]
    spill [file join $folder cell.lef] "old\n"
    spill [file join $folder staging cell.lef] "new\n"
    set before [tree $base]
    set code [catch {brenk::files::swap [file join $folder staging] $folder} message]
    list $code [string match "error renaming*" $message] [expr {[tree $base] eq $before}] \
        [file exists $folder.old]
} -result {1 1 1 0}

test files-4.4 {staging under the aside name is refused and kept} -body {
    set base [fresh swap_aside]
    spill [file join $base cell cell.lef] "old\n"
    spill [file join $base cell.old cell.lef] "new\n"
    set code [catch {brenk::files::swap [file join $base cell.old] [file join $base cell]} message]
    list $code [string match "staging folder * may not be *" $message] [tree $base]
} -result [list 1 1 [list cell.old/cell.lef "new\n" cell/cell.lef "old\n"]]

test files-4.5 {staging as the folder itself is refused} -body {
    set base [fresh swap_self]
    spill [file join $base cell cell.lef] "old\n"
    list [catch {brenk::files::swap [file join $base cell] [file join $base cell]}] [tree $base]
} -result [list 1 [list cell/cell.lef "old\n"]]

test files-4.6 {a missing argument fails} -body {
    brenk::files::swap [file join $scratch cell.tmp]
} -returnCodes error -result {wrong # args: should be "brenk::files::swap staging folder"}

test files-4.7 {an empty folder name fails} -body {
    set base [fresh swap_empty]
    file mkdir [file join $base cell.tmp]
    brenk::files::swap [file join $base cell.tmp] ""
} -returnCodes error -result {swap needs a staging folder and a folder}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
