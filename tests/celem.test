# ============================================================================
# celem.test   Refusals and clean-up of brenk::celem, run in Magic
# ============================================================================

# tcltest reads argv when it loads, and Magic leaves its own options there
set argv {}
set argc 0
package require tcltest 2
namespace import ::tcltest::*

if {[info commands ::magic::gencell] eq ""} {
    puts stderr "celem.test must run inside Magic (tests/magic.sh)"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root brenk.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_celemtest build_[pid]]
file delete -force $scratch
file mkdir $scratch
set ::brenk::build $scratch

set c2 {-inputs {a b} -style dpl -drive 1}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Every file and folder under the build folder, with its contents
proc files {} {
    set found {}
    set queue [list $::scratch]
    while {[llength $queue]} {
        set queue [lassign $queue folder]
        set paths [concat [glob -nocomplain -directory $folder *] \
                       [glob -nocomplain -directory $folder -types hidden *]]
        foreach path [lsort -unique $paths] {
            if {[file tail $path] in {. ..}} continue
            set relative [string range $path [string length $::scratch/] end]
            if {[file isdirectory $path]} {
                lappend found $relative/ {}
                lappend queue $path
            } else {
                set handle [open $path rb]
                lappend found $relative [read $handle]
                close $handle
            }
        }
    }
    return $found
}

proc names {} {
    return [dict keys [files]]
}

proc state {} {
    return [dict create files [files] \
                cells [lsort [cellname list allcells]] \
                recipes $::brenk::recipes made $::brenk::made]
}

proc fresh_cells {before} {
    set cells {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before} {
            lappend cells $cell
        }
    }
    return [lsort $cells]
}

# The refusal message of a call, or what went wrong with it
proc refused {args} {
    return [answer brenk::celem {*}$args]
}

proc answer {command args} {
    set before [state]
    set code [catch {$command {*}$args} message options]
    set after [state]
    if {!$code} {
        return "accepted as $message"
    }
    if {[dict get $options -errorcode] ne "BRENK"} {
        return "not a Brenk error: $message"
    }
    foreach part {files cells recipes made} {
        if {[dict get $before $part] ne [dict get $after $part]} {
            return "changed $part: $message"
        }
    }
    return $message
}

# The option dict that the checks return, or their refusal
proc checked {args} {
    if {[catch {::brenk::options::celem $args} option]} {
        return "refused: $option"
    }
    set picked {}
    foreach key {inputs style drive load plus reset set out name} {
        if {![dict exists $option $key]} {
            return "no $key in $option"
        }
        lappend picked $key [dict get $option $key]
    }
    return $picked
}

# Bounding box of each paint layer
proc paint_of {cell} {
    load $cell -silent
    set boxes {}
    foreach layer {m1 m2} {
        select clear
        box values -10 -10 10 10
        select area $layer
        lappend boxes $layer [select bbox]
    }
    select clear
    return $boxes
}

proc build_c2 {} {
    if {![dict exists $::brenk::recipes brk_c2_x1]} {
        brenk::celem {*}$::c2 -name brk_c2_x1
    }
}

# Swap a generator command for a stand-in for the length of one test
proc substitute {command body} {
    rename $command ${command}_real
    proc $command args $body
}

proc restore {command} {
    rename $command {}
    rename ${command}_real $command
}

# ----------------------------------------------------------------------------
# Options and words
# ----------------------------------------------------------------------------

test celem-1.1 {an unknown option is refused} -body {
    refused {*}$c2 -colour red -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: unknown option "-colour"*}

test celem-1.2 {an option word without its dash is refused} -body {
    refused inputs {a b} -style dpl -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: unknown option "inputs"*}

test celem-1.3 {an odd number of words is refused} -body {
    refused {*}$c2 -name
} -match glob -result {brenk: brenk::celem: options come in pairs*}

test celem-1.4 {a missing name is refused} -body {
    refused {*}$c2
} -result {brenk: brenk::celem: -name is required}

test celem-1.5 {an option given twice is refused} -body {
    refused {*}$c2 -name brk_c2_x1 -name brk_c3_x1
} -result {brenk: brenk::celem: option "-name" given twice}

test celem-1.6 {an unknown style is refused} -body {
    refused -inputs {a b} -style domino -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: unknown style "domino"*}

test celem-1.7 {a style differing in case is unknown} -body {
    refused -inputs {a b} -style DPL -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: unknown style "DPL"*}

test celem-1.8 {the static style passes the checks} -body {
    checked -inputs {a b} -style static -name brk_c2_x1
} -result {inputs {a b} style static drive 1 load {} plus {} reset {} set {} out cmos name brk_c2_x1}

test celem-1.9 {the style is static by default} -body {
    checked -inputs {a b} -name brk_c2_x1
} -result {inputs {a b} style static drive 1 load {} plus {} reset {} set {} out cmos name brk_c2_x1}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test celem-2.1 {one input is refused} -body {
    refused -inputs {a} -style dpl -name brk_c1_x1
} -result {brenk: brenk::celem: -inputs needs 2 to 4 names, got 1}

test celem-2.2 {five inputs are refused} -body {
    refused -inputs {a b c d e} -style dpl -name brk_c5_x1
} -result {brenk: brenk::celem: -inputs needs 2 to 4 names, got 5}

test celem-2.3 {no inputs are refused} -body {
    refused -style dpl -name brk_c0_x1
} -result {brenk: brenk::celem: -inputs needs 2 to 4 names, got 0}

test celem-2.4 {two inputs pass the checks} -body {
    checked -inputs {a b} -style static -drive 2 -name brk_c2_x2
} -result {inputs {a b} style static drive 2 load {} plus {} reset {} set {} out cmos name brk_c2_x2}

test celem-2.5 {four inputs pass the checks} -body {
    checked -inputs {a b c d} -style dpl -name brk_c4_x1
} -result {inputs {a b c d} style dpl drive 1 load {} plus {} reset {} set {} out cmos name brk_c4_x1}

test celem-2.6 {inputs differing only in case are refused} -body {
    refused -inputs {a A} -style dpl -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: input "A" repeats or differs from "a" only in case}

test celem-2.7 {a repeated input is refused} -body {
    refused -inputs {a b a} -style dpl -name brk_c3_x1
} -match glob -result {brenk: brenk::celem: input "a" repeats*}

foreach {index port input} {8 q q 9 VDD VDD 10 VSS VSS 11 VDD vdd 12 VSS Vss} {
    test celem-2.$index "an input named $input is refused" -body {
        refused -inputs [list a $input] -style dpl -name brk_c2_x1
    } -result "brenk: brenk::celem: input \"$input\" clashes with port $port"
}

test celem-2.13 {an input that is no plain name is refused} -body {
    refused -inputs {a b-1} -style dpl -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: input "b-1" must be*}

test celem-2.14 {an input list that is no list is refused} -body {
    refused -inputs "a \{b" -style dpl -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: -inputs * is not a list}

foreach {index inputs port} {15 {a x} x 16 {a a_n} a_n 17 {nand b} nand 18 {qi sn} qi} {
    test celem-2.$index "inputs $inputs are refused for an internal net" -body {
        refused -inputs $inputs -style dpl -name brk_c2_x1
    } -result "brenk: brenk::celem: port name \"$port\" is also the name of\
        an internal net"
}

# ----------------------------------------------------------------------------
# Plus inputs
# ----------------------------------------------------------------------------

test celem-3.1 {a plus list of all inputs is refused} -body {
    refused {*}$c2 -plus {a b} -name brk_c2p_x1
} -match glob -result {brenk: brenk::celem: -plus must leave at least one input*}

test celem-3.2 {a plus name that is not an input is refused} -body {
    refused {*}$c2 -plus {c} -name brk_c2p_x1
} -result {brenk: brenk::celem: plus input "c" is not an input}

test celem-3.3 {a plus name differing from an input in case is refused} -body {
    refused {*}$c2 -plus {B} -name brk_c2p_x1
} -result {brenk: brenk::celem: plus input "B" is not an input}

test celem-3.4 {a repeated plus name is refused} -body {
    refused -inputs {a b c} -style dpl -plus {b b} -name brk_c3p_x1
} -result {brenk: brenk::celem: -plus "b b" repeats an input}

test celem-3.5 {all but one input as plus inputs pass the checks} -body {
    checked -inputs {a b c} -style dpl -plus {b c} -name brk_c3p_x1
} -result {inputs {a b c} style dpl drive 1 load {} plus {b c} reset {} set {} out cmos name brk_c3p_x1}

# ----------------------------------------------------------------------------
# Reset and set
# ----------------------------------------------------------------------------

test celem-4.1 {a reset named as an input is refused} -body {
    refused {*}$c2 -reset a -name brk_c2r_x1
} -result {brenk: brenk::celem: reset name "a" is also an input}

test celem-4.2 {a set named as an input is refused} -body {
    refused {*}$c2 -set b -name brk_c2s_x1
} -result {brenk: brenk::celem: set name "b" is also an input}

test celem-4.3 {a reset named as an input in another case is refused} -body {
    refused {*}$c2 -reset A -name brk_c2r_x1
} -result {brenk: brenk::celem: reset name "A" is also an input}

test celem-4.4 {a reset and a set of one name are refused} -body {
    refused {*}$c2 -reset rn -set rn -name brk_c2rs_x1
} -result {brenk: brenk::celem: reset and set share the name "rn"}

test celem-4.5 {a reset and a set differing only in case are refused} -body {
    refused {*}$c2 -reset rn -set RN -name brk_c2rs_x1
} -result {brenk: brenk::celem: reset and set share the name "rn"}

test celem-4.6 {a reset named q is refused} -body {
    refused {*}$c2 -reset q -name brk_c2r_x1
} -result {brenk: brenk::celem: reset name "q" clashes with port q}

test celem-4.7 {a reset passes the checks} -body {
    checked {*}$c2 -reset rn -name brk_c2r_x1
} -result {inputs {a b} style dpl drive 1 load {} plus {} reset rn set {} out cmos name brk_c2r_x1}

test celem-4.8 {a reset and a set of two names pass the checks} -body {
    checked {*}$c2 -reset rn -set sn -name brk_c2rs_x1
} -result {inputs {a b} style dpl drive 1 load {} plus {} reset rn set sn out cmos name brk_c2rs_x1}

test celem-4.9 {a set alone passes the checks} -body {
    checked {*}$c2 -set sn -name brk_c2s_x1
} -result {inputs {a b} style dpl drive 1 load {} plus {} reset {} set sn out cmos name brk_c2s_x1}

# ----------------------------------------------------------------------------
# Drive, load and output stage
# ----------------------------------------------------------------------------

test celem-5.1 {a drive with a load is refused} -body {
    refused -inputs {a b} -style dpl -drive 1 -load 1e-14 -name brk_c2_x1
} -result {brenk: brenk::celem: give -drive or -load, not both}

foreach {index load} {2 0 3 -1e-13 4 abc 5 NaN 6 Inf 7 0x10 8 1e-400 9 {}} {
    test celem-5.$index "a load of \"$load\" is refused" -body {
        refused -inputs {a b} -style dpl -load $load -name brk_c2_x1
    } -result "brenk: brenk::celem: -load \"$load\" must be a positive\
        number of farads"
}

test celem-5.10 {a small positive load passes the checks} -body {
    checked -inputs {a b} -style dpl -load 1e-15 -name brk_c2_x1
} -result {inputs {a b} style dpl drive {} load 1e-15 plus {} reset {} set {} out cmos name brk_c2_x1}

foreach {index drive} {11 0 12 3 13 8 14 1.0 15 x 16 {}} {
    test celem-5.$index "a drive of \"$drive\" is refused" -body {
        refused -inputs {a b} -style dpl -drive $drive -name brk_c2_x1
    } -result "brenk: brenk::celem: -drive \"$drive\" must be 1, 2 or 4"
}

test celem-5.17 {drive 2 passes the checks} -body {
    checked -inputs {a b} -style dpl -drive 2 -name brk_c2_x2
} -result {inputs {a b} style dpl drive 2 load {} plus {} reset {} set {} out cmos name brk_c2_x2}

test celem-5.18 {drive 4 passes the checks} -body {
    checked -inputs {a b} -style static -drive 4 -name brk_c2_x4
} -result {inputs {a b} style static drive 4 load {} plus {} reset {} set {} out cmos name brk_c2_x4}

test celem-5.19 {a BiNMOS output on a static body is refused} -body {
    refused -inputs {a b} -style static -out binmos -name brk_c2b_x1
} -result {brenk: brenk::celem: -out binmos needs a DPL body, not -style static}

test celem-5.20 {an unknown output stage is refused} -body {
    refused {*}$c2 -out ttl -name brk_c2_x1
} -match glob -result {brenk: brenk::celem: unknown output stage "ttl"*}

test celem-5.21 {a BiNMOS output on a DPL body passes the checks} -body {
    checked {*}$c2 -out binmos -name brk_c2b_x1
} -result {inputs {a b} style dpl drive 1 load {} plus {} reset {} set {} out binmos name brk_c2b_x1}

test celem-5.22 {a BiNMOS output without a style takes the DPL body} -body {
    checked -inputs {a b} -out binmos -name brk_c2b_x1
} -result {inputs {a b} style dpl drive 1 load {} plus {} reset {} set {} out binmos name brk_c2b_x1}

# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

foreach {index name} {1 sg13g2_c2_x1 2 Sg13G2_c2_x1 3 SG13G2_} {
    test celem-6.$index "the kit name $name is refused" -body {
        refused {*}$c2 -name $name
    } -result "brenk: brenk::celem: cell name \"$name\" is reserved for the kit"
}

test celem-6.4 {a name that only contains the kit prefix passes the checks} -body {
    checked -inputs {a b} -style static -name brk_sg13g2_c2
} -result {inputs {a b} style static drive 1 load {} plus {} reset {} set {} out cmos name brk_sg13g2_c2}

test celem-6.5 {a name that is no plain name is refused} -body {
    refused {*}$c2 -name brk-c2
} -match glob -result {brenk: brenk::celem: cell name "brk-c2" must be*}

test celem-6.6 {a Magic cell that Brenk did not make is refused and kept} -setup {
    load user_ctl -silent
    box values 0 0 1 0.5
    paint m1
    box values 0.2 0.2 0.6 1.2
    paint m2
    set drawn [paint_of user_ctl]
} -body {
    list [refused {*}$c2 -name user_ctl] \
        [expr {"user_ctl" in [cellname list allcells]}] \
        [expr {[paint_of user_ctl] eq $drawn}] $drawn
} -cleanup {
    load brenk_test_holder -silent
    cellname delete user_ctl -noprompt
    cellname delete brenk_test_holder -noprompt
} -result {{brenk: brenk::celem: a cell "user_ctl" already exists in Magic or on its search path and was not made by Brenk} 1 1 {m1 {0 0 1 0.5} m2 {0.2 0.2 0.6 1.2}}}

test celem-6.7 {a Magic cell that differs only in case is refused} -setup {
    load brenk_test_holder -silent
    load User_Ctl -silent
    box values 0 0 1 0.5
    paint m1
} -body {
    list [refused {*}$c2 -name user_ctl] \
        [expr {"User_Ctl" in [cellname list allcells]}]
} -cleanup {
    load brenk_test_holder -silent
    cellname delete User_Ctl -noprompt
    cellname delete brenk_test_holder -noprompt
} -result {{brenk: brenk::celem: a cell "user_ctl" already exists in Magic or on its search path and was not made by Brenk} 1}

test celem-6.8 {a user cell with the scratch name of the new cell is refused} -setup {
    load brenk_test_holder -silent
    load brenk_scratch_brk_new -silent
    box values 0 0 1 0.5
    paint m1
} -body {
    list [refused {*}$c2 -name brk_new] \
        [expr {"brenk_scratch_brk_new" in [cellname list allcells]}]
} -cleanup {
    load brenk_test_holder -silent
    cellname delete brenk_scratch_brk_new -noprompt
    cellname delete brenk_test_holder -noprompt
} -result {{brenk: brenk::celem: a cell "brenk_scratch_brk_new" already exists in Magic or on its search path and was not made by Brenk} 1}

# The kit's device generators name their cells sg13_DEVICE_SUFFIX, and the
# build makes them only after the name checks
foreach {index name} {9 sg13_lv_nmos_CCEV7R 10 SG13_lv_pmos_x 11 sg13_} {
    test celem-6.$index "the device cell name $name is refused" -body {
        refused {*}$c2 -name $name
    } -result "brenk: brenk::celem: cell name \"$name\" is reserved for the kit's device cells"
}

test celem-6.12 {a name that only contains the device prefix passes the checks} -body {
    dict get [checked {*}$c2 -name brk_sg13_c2] name
} -result brk_sg13_c2

test celem-6.13 {a name of 33 characters is refused} -body {
    refused {*}$c2 -name brk_[string repeat x 29]
} -result "brenk: brenk::celem: cell name \"brk_[string repeat x 29]\" is longer than 32 characters"

test celem-6.14 {a name of 32 characters passes the checks} -body {
    string length [dict get [checked {*}$c2 -name brk_[string repeat x 28]] name]
} -result 32

test celem-6.15 {a name of 300 characters is refused with a Brenk message} -body {
    refused {*}$c2 -name [string repeat x 300]
} -match glob -result {brenk: brenk::celem: cell name "xxx*" is longer than 32 characters}

# A cell of the new name that appears while the cell is drawn, as a device
# cell of that name would
test celem-6.16 {a name taken during the drawing is refused and leaves nothing} -setup {
    substitute ::brenk::draw::cell {
        set shape [::brenk::draw::cell_real {*}$args]
        load brk_clash_x1 -silent
        box values 0 0 1 0.5
        paint m1
        load [lindex $args 1] -silent
        return $shape
    }
} -body {
    refused {*}$c2 -name brk_clash_x1
} -cleanup {
    restore ::brenk::draw::cell
} -result {brenk: brk_clash_x1: the drawing made a cell of that name (brk_clash_x1), so the cell needs another name}

test celem-6.17 {a rename keeps the scratch cell's children} -setup {
    load brenk_test_child -silent
    box values 0 0 1 0.5
    paint m1
    load brenk_scratch_brk_moved -silent
    box values 0 0 0 0
    getcell brenk_test_child
} -body {
    ::brenk::rename_cell brenk_scratch_brk_moved brk_moved
    list [cellname list children brk_moved] \
        [expr {"brenk_scratch_brk_moved" in [cellname list allcells]}]
} -cleanup {
    load brenk_test_holder -silent
    catch {cellname delete brk_moved -noprompt}
    catch {cellname delete brenk_scratch_brk_moved -noprompt}
    cellname delete brenk_test_child -noprompt
    cellname delete brenk_test_holder -noprompt
} -result {brenk_test_child 0}

# ----------------------------------------------------------------------------
# Clean-up after a generator error
# ----------------------------------------------------------------------------

test celem-7.1 {an error after drawing leaves nothing behind} -setup {
    set before [cellname list allcells]
    set ::failed_with {}
    substitute ::brenk::lef::write {
        lassign $args cell sites path
        set handle [open $path.tmp w]
        puts $handle "MACRO $cell"
        close $handle
        set ::failed_with [list [fresh_cells $::before] [names] \
            [cellname list children $cell]]
        error "LEF writer stand-in failed"
    }
} -body {
    set code [catch {brenk::celem {*}$c2 -name brk_c2e_x1} message]
    lassign $::failed_with drawn written children
    list $code $message \
        [expr {"brk_c2e_x1" in $drawn}] \
        [llength [lsearch -all $children sg13_lv_*]] \
        [expr {"brk_c2e_x1.tmp/brk_c2e_x1.gds" in $written}] \
        [expr {"brk_c2e_x1.tmp/brk_c2e_x1.lef.tmp" in $written}] \
        [lsearch -all -inline [names] brk_c2e_x1*] [fresh_cells $before] \
        [lsearch -all -inline [cellname list allcells] *brk_c2e_x1] \
        [dict exists $::brenk::recipes brk_c2e_x1] \
        [dict exists $::brenk::made brk_c2e_x1]
} -cleanup {
    restore ::brenk::lef::write
} -result {1 {brenk: brk_c2e_x1: LEF writer stand-in failed} 1 4 1 1 {} {} {} 0 0}

test celem-7.2 {an error while drawing leaves nothing behind} -setup {
    set before [cellname list allcells]
    set ::failed_with {}
    substitute ::brenk::draw::pins {
        set ::failed_with [list [fresh_cells $::before] \
            [cellname list children brenk_scratch_brk_c2d_x1]]
        error "pin stand-in failed"
    }
} -body {
    set code [catch {brenk::celem {*}$c2 -name brk_c2d_x1} message]
    lassign $::failed_with drawn children
    list $code $message \
        [expr {"brenk_scratch_brk_c2d_x1" in $drawn}] \
        [llength [lsearch -all $children sg13_lv_*]] \
        [lsearch -all -inline [names] brk_c2d_x1*] [fresh_cells $before] \
        [dict exists $::brenk::recipes brk_c2d_x1]
} -cleanup {
    restore ::brenk::draw::pins
} -result {1 {brenk: brk_c2d_x1: pin stand-in failed} 1 4 {} {} 0}

test celem-7.3 {a name whose build failed then builds with all its files} -setup {
    substitute ::brenk::lef::write {error "LEF writer stand-in failed"}
    catch {brenk::celem {*}$c2 -name brk_c2f_x1}
    restore ::brenk::lef::write
} -body {
    set made [brenk::celem {*}$c2 -name brk_c2f_x1]
    set children [cellname list children brk_c2f_x1]
    set wanted {}
    foreach suffix {gds mag cdl lef v recipe} {
        lappend wanted brk_c2f_x1/brk_c2f_x1.$suffix
    }
    foreach child $children {
        lappend wanted brk_c2f_x1/$child.mag
    }
    set missing {}
    set empty {}
    foreach path $wanted {
        set full [file join $scratch $path]
        if {![file exists $full]} {
            lappend missing $path
        } elseif {[file size $full] == 0} {
            lappend empty $path
        }
    }
    set absolute [lsearch -all -inline -regexp \
        [split [dict get [files] brk_c2f_x1/brk_c2f_x1.mag] \n] {^use /}]
    list $made [llength [lsearch -all $children sg13_lv_*]] $missing $empty \
        [lsearch -all -inline [names] *.tmp*] $absolute \
        [dict exists $::brenk::recipes brk_c2f_x1] \
        [dict get [::brenk::read_dict [file join $scratch brk_c2f_x1 \
            brk_c2f_x1.recipe] recipe] name]
} -result {brk_c2f_x1 4 {} {} {} {} 1 brk_c2f_x1}

test celem-7.4 {an error beside a built cell keeps that cell whole} -setup {
    build_c2
    set before [state]
    set children [lsort [cellname list children brk_c2_x1]]
    set ::failed_with {}
    substitute ::brenk::save_mag {
        ::brenk::save_mag_real {*}$args
        set ::failed_with [names]
        error "save stand-in failed"
    }
} -body {
    set code [catch {brenk::celem {*}$c2 -name brk_c2u_x1} message]
    list $code $message \
        [expr {"brk_c2u_x1.tmp/brk_c2u_x1.mag" in $::failed_with}] \
        [expr {[state] eq $before}] \
        [expr {[lsort [cellname list children brk_c2_x1]] eq $children}]
} -cleanup {
    restore ::brenk::save_mag
} -result {1 {brenk: brk_c2u_x1: save stand-in failed} 1 1 1}

test celem-7.5 {a second cell shares the device cells of the first} -setup {
    build_c2
    set children [lsort [cellname list children brk_c2_x1]]
} -body {
    brenk::celem {*}$c2 -name brk_c2t_x1
    set twin [lsort [cellname list children brk_c2t_x1]]
    list [expr {[lsearch -all -inline $twin sg13_lv_*]
                eq [lsearch -all -inline $children sg13_lv_*]}] \
        [expr {[lsort [cellname list children brk_c2_x1]] eq $children}] \
        [lmap cell {brk_c2_x1 brk_c2t_x1} {dict exists $::brenk::recipes $cell}]
} -result {1 1 {1 1}}

# The refusal comes from the recipe step, after every option check passed
test celem-7.6 {four inputs are refused as not built and leave nothing behind} -body {
    refused -inputs {a b c d} -style dpl -name brk_c4_x1
} -result {brenk: brenk::celem: four inputs are not built yet}

# ----------------------------------------------------------------------------
# Names already taken
# ----------------------------------------------------------------------------

test celem-8.1 {a name that another recipe holds is refused} -setup {
    build_c2
} -body {
    refused {*}$c2 -name brk_c2_x1
} -result {brenk: brenk::celem: cell name "brk_c2_x1" is already used by another recipe (brk_c2_x1)}

test celem-8.2 {a taken name is refused with other options too} -setup {
    build_c2
} -body {
    refused -inputs {x y z} -style static -name brk_c2_x1
} -result {brenk: brenk::celem: cell name "brk_c2_x1" is already used by another recipe (brk_c2_x1)}

test celem-8.3 {a taken name in another case is refused} -setup {
    build_c2
} -body {
    refused {*}$c2 -name BRK_C2_X1
} -result {brenk: brenk::celem: cell name "BRK_C2_X1" is already used by another recipe (brk_c2_x1)}

test celem-8.4 {inputs named close to internal nets build} -body {
    set made [brenk::celem -inputs {xa xb} -style dpl -drive 1 -name brk_c2n_x1]
    list $made [dict get $::brenk::recipes brk_c2n_x1 ports] \
        [lsort [lsearch -all -inline [names] brk_c2n_x1/brk_c2n_x1.*]]
} -result {brk_c2n_x1 {xa xb q VDD VSS} {brk_c2n_x1/brk_c2n_x1.cdl brk_c2n_x1/brk_c2n_x1.gds brk_c2n_x1/brk_c2n_x1.lef brk_c2n_x1/brk_c2n_x1.mag brk_c2n_x1/brk_c2n_x1.recipe brk_c2n_x1/brk_c2n_x1.v}}

# ----------------------------------------------------------------------------
# Moved build folder
# ----------------------------------------------------------------------------

# GDS REAL8: sign, excess-64 exponent of 16, 56-bit fraction
proc real8 {bytes} {
    binary scan $bytes Wu word
    set fraction [expr {($word & 0xFFFFFFFFFFFFFF) / double(1 << 56)}]
    set value [expr {$fraction * 16.0 ** ((($word >> 56) & 0x7F) - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

# Bounding boxes of the boundaries on one layer of one structure, in um
proc gds_boxes {path structure layer datatype} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set metres 0
    set name ""
    set kind ""
    set boxes {}
    for {set at 0} {$at + 4 <= [string length $data]} {incr at $length} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            error "GDS record of length $length at byte $at"
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        switch -- $type {
            3  {set metres [real8 [string range $body 8 15]]}
            6  {set name [string trimright $body "\0"]}
            8  {set kind boundary; set shape {}}
            13 {binary scan $body S shapeLayer; dict set shape layer $shapeLayer}
            14 {binary scan $body S shapeType; dict set shape type $shapeType}
            16 {dict set shape xy [binary scan $body I* xy; set xy]}
            17 {
                if {$kind eq "boundary" && $name eq $structure
                        && [dict get $shape layer] == $layer
                        && [dict get $shape type] == $datatype} {
                    set xs [lmap {x y} [dict get $shape xy] {set x}]
                    set ys [lmap {x y} [dict get $shape xy] {set y}]
                    lappend boxes [lmap value [list [tcl::mathfunc::min {*}$xs] \
                        [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] \
                        [tcl::mathfunc::max {*}$ys]] {
                        format %.3f [expr {$value * $metres * 1e6}]
                    }]
                }
                set kind ""
            }
        }
    }
    return [lsort $boxes]
}

test celem-9.1 {a cell whose build folder was moved still writes its pSD strip} -setup {
    set saved $::brenk::build
    set first [file join [file dirname $scratch] first_[pid]]
    set moved [file join [file dirname $scratch] moved_[pid]]
    file delete -force $first $moved
    set ::brenk::build $first
    brenk::celem {*}$c2 -name brk_c2m_x1
    set ::brenk::build $saved
    file rename $first $moved
    set script [file join $moved write.tcl]
    set handle [open $script w]
    puts $handle "load [file join $moved brk_c2m_x1 brk_c2m_x1]"
    puts $handle "gds write [file join $moved out.gds]"
    puts $handle "exit 0"
    close $handle
} -body {
    set said [exec magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) \
        ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] $script </dev/null 2>@1]
    list [regexp -all -nocase {can't find|error} $said] \
        [gds_boxes [file join $moved out.gds] brk_c2m_x1 14 0]
} -cleanup {
    set ::brenk::build $saved
    file delete -force $first $moved
} -result {0 {{-0.030 -0.180 8.190 0.180} {-0.070 1.760 8.230 3.600}}}

test celem-9.2 {the GDS reader finds no strip where the layer differs} -body {
    set path [file join $scratch brk_c2_x1 brk_c2_x1.gds]
    build_c2
    list [gds_boxes $path brk_c2_x1 14 1] [gds_boxes $path nokit_cell 14 0]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Batch runner
# ----------------------------------------------------------------------------

set runner [file join $root tests magic.sh]
set samples [file join [file dirname $scratch] runner_[pid]]
file delete -force $samples
file mkdir $samples

set head {
    set argv {}
    set argc 0
    package require tcltest 2
    namespace import ::tcltest::*
}
set tail {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}

# Exit status of the runner and its last line that names the file or itself
proc run {name text {environment {}}} {
    set path [file join $::samples $name]
    if {$text ne ""} {
        set handle [open $path w]
        puts $handle $text
        close $handle
    }
    set status 0
    if {[catch {exec env {*}$environment $::runner $path 2>@1} said options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $said]
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -regexp [split $said \n] \
                   "$name|magic\\.sh|missing"]
    return [list $status [string map {\t " "} [lindex $lines end]]]
}

test celem-10.1 {a passing file ends with status 0} -body {
    run pass.test "$head\ntest t-1 {} -body {expr {1 + 1}} -result 2\n$tail"
} -result {0 {pass.test: Total 1 Passed 1 Skipped 0 Failed 0}}

test celem-10.2 {a failing test ends with status 1} -body {
    run fail.test "$head\ntest t-1 {} -body {expr {1 + 1}} -result 3\n$tail"
} -result {1 {fail.test: Total 1 Passed 0 Skipped 0 Failed 1}}

test celem-10.3 {an error before the summary ends with status 3} -body {
    lindex [run broken.test "$head\nerror {broken file}\n$tail"] 0
} -result 3

test celem-10.4 {a file that loops for ever is stopped at the command limit} -body {
    run loop.test "while 1 {incr i}\nexit 0" {BRENK_TEST_COMMANDS=100000}
} -match glob -result {124 {magic.sh: */loop.test stopped after 100000 commands}}

test celem-10.5 {a file of about 3000 commands passes a limit of 30000} -body {
    run short.test "for {set i 0} {\$i < 1000} {incr i} {set j \$i}\nexit 0" \
        {BRENK_TEST_COMMANDS=30000}
} -result {0 {}}

test celem-10.6 {a file of about 3000 commands is stopped at a limit of 300} -body {
    run short.test "for {set i 0} {\$i < 1000} {incr i} {set j \$i}\nexit 0" \
        {BRENK_TEST_COMMANDS=300}
} -match glob -result {124 {magic.sh: */short.test stopped after 300 commands}}

test celem-10.7 {a file that ends without exit ends with status 3} -body {
    lindex [run open.test "set j 1"] 0
} -result 3

test celem-10.8 {a missing file ends with an error} -body {
    lindex [run absent.test {}] 0
} -result 1

test celem-10.9 {a missing kit ends with an error} -body {
    run kit.test "$head\n$tail" {PDK_ROOT=/tmp/nokit}
} -result {1 {missing kit file: /tmp/nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}}

file delete -force $samples

# ----------------------------------------------------------------------------
# Read-only GDS
# ----------------------------------------------------------------------------

# A one-rectangle cell written to GDS and then dropped from Magic
proc tiny_gds {} {
    set path [file join $::scratch tiny.gds]
    load brenk_tiny -silent
    box values 0 0 0.5 0.5
    paint m1
    gds write $path
    load brenk_tiny_other -silent
    cellname delete brenk_tiny -noprompt
    cellname delete brenk_tiny_other -noprompt
    return $path
}

proc drop_tiny {} {
    foreach cell {brenk_tiny brenk_tiny_other} {
        if {$cell in [cellname list allcells]} {
            catch {cellname delete $cell -noprompt}
        }
    }
}

test celem-11.1 {a read-only GDS read leaves the flag off as it found it} -setup {
    set path [tiny_gds]
    gds readonly false
} -body {
    brenk::draw::read_gds_readonly $path
    list [gds readonly] [expr {"brenk_tiny" in [cellname list allcells]}]
} -cleanup {
    drop_tiny
} -result {0 1}

test celem-11.2 {a read-only GDS read leaves the flag on as it found it} -setup {
    set path [tiny_gds]
    gds readonly true
} -body {
    brenk::draw::read_gds_readonly $path
    gds readonly
} -cleanup {
    gds readonly false
    drop_tiny
} -result 1

test celem-11.3 {a read that fails passes its error on and restores the flag} -setup {
    set path [tiny_gds]
    gds readonly false
    substitute gds {
        if {[lindex $args 0] eq "read"} {
            error "read failed"
        }
        gds_real {*}$args
    }
} -body {
    list [catch {brenk::draw::read_gds_readonly $path} message] $message [gds_real readonly]
} -cleanup {
    restore gds
    drop_tiny
} -result {1 {read failed} 0}

test celem-11.4 {a missing GDS file is refused and the flag is not touched} -setup {
    gds readonly false
} -body {
    list [catch {brenk::draw::read_gds_readonly [file join $scratch absent.gds]} message] \
        $message [gds readonly]
} -match glob -result {1 {brenk: GDS file */absent.gds cannot be read} 0}

# ----------------------------------------------------------------------------
# Options not built yet
# ----------------------------------------------------------------------------

# Paths whose contents differ between two file listings, or that only one has
proc changed {before after} {
    set paths {}
    foreach path [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $path] || ![dict exists $after $path]
                || [dict get $before $path] ne [dict get $after $path]} {
            lappend paths $path
        }
    }
    return $paths
}

foreach {index options said} {
    1  {-inputs {a b} -style dpl -plus b}     {-style dpl with -plus is not built yet}
    2  {-inputs {a b} -style static}          {-style static without -plus or -reset is not built yet}
    3  {-inputs {a b}}                        {-style static without -plus or -reset is not built yet}
    4  {-inputs {a b} -style dpl -reset rn}   {-style dpl with -reset is not built yet}
    5  {-inputs {a b} -style dpl -set sn}     {-set is not built yet}
    6  {-inputs {a b} -out binmos}            {-out binmos is not built yet}
    7  {-inputs {a b} -style dpl -drive 2}    {-drive 2 is not built yet}
    8  {-inputs {a b} -style dpl -drive 4}    {-drive 4 is not built yet}
    9  {-inputs {a b} -style dpl -load 1e-14} {-load is not built yet}
    10 {-inputs {a b c} -style dpl}           {three inputs are not built yet}
    11 {-inputs {a b c} -reset rn -out binmos -drive 4}
       {-out binmos, three inputs and -drive 4 are not built yet}
} {
    test celem-12.$index "options $options are refused as not built" -body {
        refused {*}$options -name brk_c2z_x1
    } -result "brenk: brenk::celem: $said"
}

test celem-12.12 {the built combination beside them builds with empty plus, reset and set} -setup {
    set before [state]
} -body {
    set made [brenk::celem -inputs {a b} -style dpl -drive 1 -plus {} -reset {} \
                  -set {} -out cmos -name brk_c2w_x1]
    set after [state]
    list $made [dict get $::brenk::recipes brk_c2w_x1 key] \
        [lsearch -all -inline -not -glob [changed [dict get $before files] \
            [dict get $after files]] brk_c2w_x1/*] \
        [dict keys [dict remove [dict get $after recipes] \
            {*}[dict keys [dict get $before recipes]]]]
} -result {brk_c2w_x1 dpl2_x1 {} brk_c2w_x1}

# ----------------------------------------------------------------------------
# Commands not built yet
# ----------------------------------------------------------------------------

test celem-13.1 {the mutex and latch controller commands are imported} -body {
    list [namespace origin mutex] [namespace origin hsctl]
} -result {::brenk::mutex ::brenk::hsctl}

test celem-13.2 {a mutex with checked options is refused past the built drive} -body {
    answer brenk::mutex -drive 4 -name brk_mutex2_x1
} -result {brenk: brenk::mutex: -drive 4 is not built yet}

test celem-13.3 {a mutex of default drive is built} -body {
    answer brenk::mutex -name brk_mutex2_x1
} -result {accepted as brk_mutex2_x1}

test celem-13.4 {a latch controller with a reset is refused as not built} -body {
    answer brenk::hsctl -reset rn -drive 1 -name brk_hsctl_x1
} -result {brenk: brenk::hsctl is not built yet}

test celem-13.5 {a latch controller without a reset is refused as not built} -body {
    answer brenk::hsctl -name brk_hsctl_x1
} -result {brenk: brenk::hsctl is not built yet}

test celem-13.6 {a mutex option of another command is refused} -body {
    answer brenk::mutex -inputs {r1 r2} -name brk_mutex2_x1
} -result {brenk: brenk::mutex: unknown option "-inputs" (known: -drive -name)}

test celem-13.7 {a set on the latch controller is refused} -body {
    answer brenk::hsctl -set sn -name brk_hsctl_x1
} -result {brenk: brenk::hsctl: unknown option "-set" (known: -reset -drive -name)}

test celem-13.8 {an odd number of mutex words is refused} -body {
    answer brenk::mutex -drive 1 -name
} -match glob -result {brenk: brenk::mutex: options come in pairs*}

test celem-13.9 {a mutex option given twice is refused} -body {
    answer brenk::mutex -drive 1 -drive 2 -name brk_mutex2_x1
} -result {brenk: brenk::mutex: option "-drive" given twice}

test celem-13.10 {a mutex without a name is refused} -body {
    answer brenk::mutex -drive 1
} -result {brenk: brenk::mutex: -name is required}

foreach {index command drive} {11 brenk::mutex 3 12 brenk::hsctl 0 13 brenk::mutex {}} {
    test celem-13.$index "$command with a drive of \"$drive\" is refused" -body {
        answer $command -drive $drive -name brk_ctl_x1
    } -result "brenk: $command: -drive \"$drive\" must be 1, 2 or 4"
}

test celem-13.14 {a kit name for a mutex is refused} -body {
    answer brenk::mutex -name sg13g2_mutex2_1
} -result {brenk: brenk::mutex: cell name "sg13g2_mutex2_1" is reserved for the kit}

test celem-13.15 {a latch controller name that another recipe holds is refused} -setup {
    build_c2
} -body {
    answer brenk::hsctl -reset rn -name BRK_C2_X1
} -result {brenk: brenk::hsctl: cell name "BRK_C2_X1" is already used by another recipe (brk_c2_x1)}

foreach {index reset port} {16 rin rin 17 Lt lt 18 vdd VDD 19 rout rout} {
    test celem-13.$index "a latch controller reset named $reset is refused" -body {
        answer brenk::hsctl -reset $reset -name brk_hsctl_x1
    } -result "brenk: brenk::hsctl: reset name \"$reset\" clashes with port $port"
}

test celem-13.20 {a latch controller reset that is no plain name is refused} -body {
    answer brenk::hsctl -reset r-n -name brk_hsctl_x1
} -match glob -result {brenk: brenk::hsctl: reset name "r-n" must be*}

test celem-13.21 {a mutex named as a Magic cell that Brenk did not make is refused} -setup {
    load user_mutex -silent
    box values 0 0 1 0.5
    paint m1
} -body {
    list [answer brenk::mutex -name user_mutex] \
        [expr {"user_mutex" in [cellname list allcells]}]
} -cleanup {
    load brenk_test_holder -silent
    cellname delete user_mutex -noprompt
    cellname delete brenk_test_holder -noprompt
} -result {{brenk: brenk::mutex: a cell "user_mutex" already exists in Magic or on its search path and was not made by Brenk} 1}

# ----------------------------------------------------------------------------
# Rebuild in a new session
# ----------------------------------------------------------------------------

set sessions [file join [file dirname $scratch] session_[pid]]
file delete -force $sessions
file mkdir $sessions
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Exit status of a new Magic session that builds the cells of each option
# list on the test's build folder, and its lines that start with brenk: or
# session:, with the build folder shown as SCRATCH. Magic exits 0 after a
# script error, so the script reports and sets its own status.
proc new_session {calls} {
    set body [list [list source [file join $::root brenk.tcl]] \
                  [list set ::brenk::build $::scratch]]
    foreach options $calls {
        lappend body [list brenk::celem {*}$options]
    }
    set script [file join $::sessions session.tcl]
    set handle [open $script w]
    puts $handle [list set body [join $body \n]]
    puts $handle {
        if {[catch $body message]} {
            puts "session: failed: $message"
            exit 1
        }
        puts "session: recipes [dict keys $::brenk::recipes]"
        exit 0
    }
    close $handle

    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc $script \
                    </dev/null 2>@1} said options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $said]
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -regexp [split $said \n] {^(brenk|session):}]
    return [list $status [string map [list [file normalize $::scratch] SCRATCH] $lines]]
}

# Paths outside the cell folder that changed, and whether the folder holds
# the same file names as before
proc around {before after cell} {
    set outside [lsearch -all -inline -not -glob [changed $before $after] $cell/*]
    set names [lmap files [list $before $after] {
        lsearch -all -inline -glob [dict keys $files] $cell/*
    }]
    return [list $outside [expr {[lindex $names 0] eq [lindex $names 1]}]]
}

proc recipe_inputs {cell} {
    dict get [::brenk::read_dict [file join $::scratch $cell $cell.recipe] recipe] \
        inputs
}

test celem-14.1 {a new session builds a new name and prints its folder} -setup {
    file delete -force [file join $scratch brk_c2k_x1]
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    list $ran [lindex [around [dict get $before files] [dict get $after files] \
                           brk_c2k_x1] 0] \
        [expr {[dict remove $before files] eq [dict remove $after files]}] \
        [recipe_inputs brk_c2k_x1]
} -result {{0 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1} {session: recipes brk_c2k_x1}}} {} 1 {a b}}

test celem-14.2 {the same recipe in a new session is rebuilt in place without a note} -setup {
    if {![file exists [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe]]} {
        new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}
    }
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    set recipe brk_c2k_x1/brk_c2k_x1.recipe
    list $ran [around [dict get $before files] [dict get $after files] brk_c2k_x1] \
        [expr {[dict get $before files $recipe] eq [dict get $after files $recipe]}] \
        [expr {[dict remove $before files] eq [dict remove $after files]}]
} -result {{0 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1} {session: recipes brk_c2k_x1}}} {{} 1} 1 1}

test celem-14.3 {a different recipe under the same name in a new session replaces it with a note} -setup {
    if {![file exists [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe]]} {
        new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}
    }
    set before [state]
} -body {
    set ran [new_session {{-inputs {a c} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    list $ran [around [dict get $before files] [dict get $after files] brk_c2k_x1] \
        [recipe_inputs brk_c2k_x1] \
        [expr {[dict remove $before files] eq [dict remove $after files]}]
} -result {{0 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1, replacing a build of a different recipe} {session: recipes brk_c2k_x1}}} {{} 1} {a c} 1}

test celem-14.4 {a folder without a recipe file counts as a different build} -setup {
    file delete -force [file join $scratch brk_c2k_x1]
    file mkdir [file join $scratch brk_c2k_x1]
    set handle [open [file join $scratch brk_c2k_x1 notes.txt] w]
    puts $handle "left by hand"
    close $handle
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    list $ran [lindex [around [dict get $before files] [dict get $after files] \
                           brk_c2k_x1] 0] \
        [dict exists [dict get $after files] brk_c2k_x1/notes.txt] \
        [recipe_inputs brk_c2k_x1]
} -result {{0 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1, replacing a build of a different recipe} {session: recipes brk_c2k_x1}}} {} 0 {a b}}

test celem-14.5 {a garbled recipe file counts as a different build} -setup {
    if {![file exists [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe]]} {
        new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}
    }
    set handle [open [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe] a]
    puts $handle "garbled \{"
    close $handle
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    list $ran [around [dict get $before files] [dict get $after files] brk_c2k_x1] \
        [recipe_inputs brk_c2k_x1]
} -result {{0 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1, replacing a build of a different recipe} {session: recipes brk_c2k_x1}}} {{} 1} {a b}}

test celem-14.6 {a name used twice in one new session is refused the second time} -setup {
    if {![file exists [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe]]} {
        new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}
    }
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}
                          {-inputs {a c} -style dpl -drive 1 -name brk_c2k_x1}}]
    set after [state]
    list $ran [around [dict get $before files] [dict get $after files] brk_c2k_x1] \
        [recipe_inputs brk_c2k_x1]
} -result {{1 {{brenk: brk_c2k_x1 written to SCRATCH/brk_c2k_x1} {session: failed: brenk: brenk::celem: cell name "brk_c2k_x1" is already used by another recipe (brk_c2k_x1)}}} {{} 1} {a b}}

test celem-14.7 {a failed build in a new session says so and keeps the old folder} -setup {
    if {![file exists [file join $scratch brk_c2k_x1 brk_c2k_x1.recipe]]} {
        new_session {{-inputs {a b} -style dpl -drive 1 -name brk_c2k_x1}}
    }
    set before [state]
} -body {
    set ran [new_session {{-inputs {a b} -style dpl -drive 2 -name brk_c2k_x1}}]
    set after [state]
    list $ran [changed [dict get $before files] [dict get $after files]]
} -result {{1 {{session: failed: brenk: brenk::celem: -drive 2 is not built yet}}} {}}

file delete -force $sessions

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
