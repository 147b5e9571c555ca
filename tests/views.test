# ============================================================================
# views.test   Checks of brenk::views and of unbuilt recipes
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brenk

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    brenk_views_test_[pid]]
file delete -force $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Every file and folder under a folder, with its contents
proc tree {top} {
    if {![file exists $top]} {
        return absent
    }
    set found {}
    set queue [list $top]
    while {[llength $queue]} {
        set queue [lassign $queue folder]
        set paths [concat [glob -nocomplain -directory $folder *] \
                       [glob -nocomplain -directory $folder -types hidden *]]
        foreach path [lsort -unique $paths] {
            if {[file tail $path] in {. ..}} continue
            set relative [string range $path [string length $top/] end]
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

proc put {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A scratch project: build/cells and build/char under its own root, with
# the given cells built and the given cells characterised
proc project {built measured} {
    set top [file join $::scratch project]
    file delete -force $top
    foreach cell $built {
        set option [dict create inputs {a b} style dpl drive 1 load {} plus {} \
                        reset {} set {} out cmos name $cell]
        set recipe [::brenk::recipe::celem $option]
        dict set recipe area 9.0720
        put [file join $top build cells $cell $cell.recipe] \
            "# $cell recipe\n[dict remove $recipe devices]\n"
    }
    foreach cell $measured {
        put [file join $top build char $cell.tcl] \
            "pincap_typ_1p20V_25C {a 0.0021 b 0.0019}\npincap_slow_1p08V_125C {a 0.0022 b 0.0020}\n"
        put [file join $top build char $cell.arcs.tcl] [arcs_file]
    }
    return $top
}

# Tables of a and b to q at both corners, every point 0.1 ns, with a
# typical corner or without it
proc arcs_file {{corners {typ_1p20V_25C slow_1p08V_125C}}} {
    set table [lrepeat 7 [lrepeat 7 0.1]]
    set entries {}
    foreach pin {a b} {
        foreach edge {rise fall} {
            lappend entries [dict create pin $pin edge $edge output q output_edge $edge \
                                 sides 1 delay $table transition $table]
        }
    }
    set lines {}
    foreach corner $corners {
        lappend lines [list timing_$corner $entries] [list constraints_$corner {}]
    }
    return "[join $lines \n]\n"
}

# The answer of brenk::views in a scratch project, and whether the project
# tree stayed as it was
proc views_in {top args} {
    set saved [list $::brenk::root $::brenk::build]
    set ::brenk::root $top
    set ::brenk::build [file join $top build cells]
    set before [tree $top]
    try {
        set code [catch {brenk::views {*}$args} message]
    } finally {
        lassign $saved ::brenk::root ::brenk::build
    }
    return [list $code $message [expr {[tree $top] eq $before}]]
}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test views-1.1 {an unknown corner is refused with the known ones named} -body {
    brenk::views brk_c2_x1 -corners {typ fast} -dir $scratch
} -returnCodes error -result {brenk: brenk::views: unknown corner fast (known: typ_1p20V_25C or typ, slow_1p08V_125C or slow)}

test views-1.2 {an unknown option is refused} -body {
    brenk::views brk_c2_x1 -corner typ -dir $scratch
} -returnCodes error -result {brenk: brenk::views: unknown option "-corner"}

test views-1.3 {no cell is refused} -body {
    brenk::views -corners typ -dir $scratch
} -returnCodes error -result {brenk: brenk::views: name at least one cell}

test views-1.4 {a cell with no recipe file is refused and no library is written} -body {
    set saved $::brenk::build
    set ::brenk::build [file join $scratch cells]
    list [catch {brenk::views nokit_cell -corners typ -dir $scratch} message] $message \
        [glob -nocomplain -directory [file join $scratch lib] *]
} -cleanup {
    set ::brenk::build $saved
} -match glob -result {1 {brenk: brenk::views: cell nokit_cell must be built first (no recipe file */nokit_cell/nokit_cell.recipe)} {}}

test views-1.5 {an unbuilt cell leaves no library folder under -dir} -setup {
    set top [project {} {}]
    set out [file join $top out]
} -body {
    list {*}[views_in $top nokit_cell -corners typ -dir $out] [file exists $out]
} -result [list 1 "brenk: brenk::views: cell nokit_cell must be built first (no recipe file [file normalize $scratch]/project/build/cells/nokit_cell/nokit_cell.recipe)" 1 0]

test views-1.6 {an unbuilt cell leaves no build/views folder without -dir} -setup {
    set top [project {} {}]
} -body {
    list {*}[views_in $top nokit_cell] [file exists [file join $top build views]]
} -result [list 1 "brenk: brenk::views: cell nokit_cell must be built first (no recipe file [file normalize $scratch]/project/build/cells/nokit_cell/nokit_cell.recipe)" 1 0]

test views-1.7 {an unbuilt cell after a built one leaves no folder} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    views_in $top brk_c2_x1 nokit_cell -corners typ -dir [file join $top out]
} -match glob -result {1 {brenk: brenk::views: cell nokit_cell must be built first *} 1}

test views-1.8 {a built cell without characterisation data leaves no folder} -setup {
    set top [project brk_c2_x1 {}]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -result [list 1 "brenk: brenk::views: cell brk_c2_x1 must be characterised first (no file [file normalize $scratch]/project/build/char/brk_c2_x1.tcl)" 1]

test views-1.9 {a built and characterised cell writes its library} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    lassign [views_in $top brk_c2_x1 -corners typ -dir [file join $top out]] \
        code message
    list $code $message [dict keys [tree [file join $top out]]]
} -result {0 brk_c2_x1 {lib/ verilog/ lib/brenk_typ_1p20V_25C.lib verilog/brk_c2_x1.v}}

test views-1.21 {the model's path delays come from the typical tables} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    views_in $top brk_c2_x1 -corners slow -dir [file join $top out]
    set handle [open [file join $top out verilog brk_c2_x1.v]]
    set text [read $handle]
    close $handle
    regexp -all -inline -line {^\s+\(.*\) = .*;$} $text
} -result {{    (a => q) = (0.1, 0.1);} {    (b => q) = (0.1, 0.1);}}

test views-1.22 {a cell without arc tables, or without the typical ones, leaves no folder} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    file delete [file join $top build char brk_c2_x1.arcs.tcl]
    set missing [views_in $top brk_c2_x1 -corners typ -dir [file join $top out]]
    put [file join $top build char brk_c2_x1.arcs.tcl] [arcs_file slow_1p08V_125C]
    set slowOnly [views_in $top brk_c2_x1 -corners slow -dir [file join $top out]]
    list $missing $slowOnly
} -result [list [list 1 "brenk: brenk::views: cell brk_c2_x1 must be characterised first (no file [file normalize $scratch]/project/build/char/brk_c2_x1.arcs.tcl)" 1] {1 {brenk: brenk::views: brk_c2_x1 has no timing_typ_1p20V_25C} 1}]

test views-1.10 {a garbled recipe file is refused with the command name} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    put [file join $top build cells brk_c2_x1 brk_c2_x1.recipe] "name brk_c2_x1\nbroken \{\n"
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -result [list 1 "brenk: brenk::views: recipe [file join $scratch project build cells \
    brk_c2_x1 brk_c2_x1.recipe] has a line that is no dict: broken \{" 1]

test views-1.11 {characterisation data without the corner is refused} -setup {
    set top [project brk_c2_x1 {}]
    put [file join $top build char brk_c2_x1.tcl] "pincap_typ_1p20V_25C {a 0.0021 b 0.0019}\n"
    put [file join $top build char brk_c2_x1.arcs.tcl] [arcs_file]
} -body {
    list [views_in $top brk_c2_x1 -corners typ -dir [file join $top out]] \
        [views_in $top brk_c2_x1 -corners {typ slow} -dir [file join $top out]]
} -result {{0 brk_c2_x1 0} {1 {brenk: brenk::views: brk_c2_x1 has no pincap_slow_1p08V_125C} 1}}

foreach {index words said} {
    12 {brk_c2_x1 -dir}                 {option "-dir" needs a value}
    13 {brk_c2_x1 -corners}             {option "-corners" needs a value}
    14 {brk_c2_x1 -dir {}}              {-dir names no folder}
    15 {brk_c2_x1 -corners {}}          {-corners names no corner}
    16 {../brk_c2_x1}                   {cell name "../brk_c2_x1" must be letters, digits and underscores}
    17 {brk_c2_x1 BRK_C2_X1}            {cell BRK_C2_X1 is named twice}
} {
    test views-1.$index "the words $words are refused and leave no folder" -setup {
        set top [project brk_c2_x1 brk_c2_x1]
    } -body {
        views_in $top {*}$words
    } -result [list 1 "brenk: brenk::views: $said" 1]
}

test views-1.18 {a -dir that is a file is refused and left alone} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    put [file join $top out] "a file\n"
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -match glob -result {1 {brenk: brenk::views: can't create directory *} 1}

test views-1.19 {a recipe without an area is refused and leaves no folder} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    put [file join $top build cells brk_c2_x1 brk_c2_x1.recipe] \
        "name brk_c2_x1 function {kind celem inputs {a b} plus {} reset {} set {} output q}\n"
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -result [list 1 "brenk: brenk::views: recipe [file join $scratch project build cells \
    brk_c2_x1 brk_c2_x1.recipe] has no area" 1]

test views-1.20 {characterisation data that the Liberty writer refuses leaves no folder} -setup {
    set top [project brk_c2_x1 {}]
    put [file join $top build char brk_c2_x1.tcl] "pincap_typ_1p20V_25C {a 0.0021}\n"
    put [file join $top build char brk_c2_x1.arcs.tcl] [arcs_file]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -result {1 {brenk: brenk::views: brk_c2_x1: pincap has no value for input b} 1}

# ----------------------------------------------------------------------------
# Libraries already written, folders and corners
# ----------------------------------------------------------------------------

proc contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Cell groups of a library, by name
proc library_cells {path} {
    regexp -all -inline -line {^  cell \((\S+)\) \{$} [contents $path]
}

test views-3.1 {a call for one cell keeps the other cells of the library} -setup {
    set top [project {brk_c2_x1 brk_two_x1} {brk_c2_x1 brk_two_x1}]
    views_in $top brk_c2_x1 brk_two_x1 -corners {typ slow} -dir [file join $top out]
    set before [contents [file join $top out lib brenk_slow_1p08V_125C.lib]]
} -body {
    lassign [views_in $top brk_two_x1 -corners {typ slow} -dir [file join $top out]] code
    list $code [dict values [library_cells [file join $top out lib brenk_typ_1p20V_25C.lib]]] \
        [expr {[contents [file join $top out lib brenk_slow_1p08V_125C.lib]] eq $before}]
} -output "brenk: wrote [file normalize $scratch]/project/out/lib/brenk_typ_1p20V_25C.lib
brenk: wrote [file normalize $scratch]/project/out/lib/brenk_slow_1p08V_125C.lib
brenk: wrote [file normalize $scratch]/project/out/verilog/brk_two_x1.v
" -result {0 {brk_c2_x1 brk_two_x1} 1}

test views-3.2 {a cell new to the library goes at its end, and the others keep their text} -setup {
    set top [project {brk_c2_x1 brk_two_x1} {brk_c2_x1 brk_two_x1}]
    views_in $top brk_two_x1 -corners typ -dir [file join $top out]
    set path [file join $top out lib brenk_typ_1p20V_25C.lib]
    set text [string map {"area : 9.072;" "area : 1.5;"} [contents $path]]
    put $path $text
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
    set merged [contents $path]
    list [dict values [library_cells $path]] [regexp -all {area : 1\.5;} $merged] \
        [regexp -all {area : 9\.072;} $merged]
} -output * -match glob -result {{brk_two_x1 brk_c2_x1} 1 1}

test views-3.3 {a cell in the library is replaced where it stands} -setup {
    set top [project {brk_c2_x1 brk_two_x1} {brk_c2_x1 brk_two_x1}]
    views_in $top brk_c2_x1 brk_two_x1 -corners typ -dir [file join $top out]
    set path [file join $top out lib brenk_typ_1p20V_25C.lib]
    put $path [string map {"area : 9.072;" "area : 1.5;"} [contents $path]]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
    set merged [contents $path]
    list [dict values [library_cells $path]] [regexp -all {area : 1\.5;} $merged] \
        [expr {[string first "area : 9.072;" $merged] < [string first "area : 1.5;" $merged]}]
} -output * -match glob -result {{brk_c2_x1 brk_two_x1} 1 1}

test views-3.4 {a library that cannot be read as the writer's is refused and kept} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
    set path [file join $top out lib brenk_typ_1p20V_25C.lib]
    put $path [string range [contents $path] 0 end-3]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -output * -match glob -result [list 1 "brenk: brenk::views: library [file normalize $scratch]/project/out/lib/brenk_typ_1p20V_25C.lib*" 1]

test views-3.5 {a library file of another corner is refused and kept} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    views_in $top brk_c2_x1 -corners slow -dir [file join $top out]
    file rename [file join $top out lib brenk_slow_1p08V_125C.lib] \
        [file join $top out lib brenk_typ_1p20V_25C.lib]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir [file join $top out]
} -output * -match glob -result [list 1 "brenk: brenk::views: library [file normalize $scratch]/project/out/lib/brenk_typ_1p20V_25C.lib is library brenk_slow_1p08V_125C, not brenk_typ_1p20V_25C" 1]

test views-3.6 {a relative -dir is read from the project root} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
    set here [pwd]
    file mkdir [file join $scratch elsewhere]
    cd [file join $scratch elsewhere]
} -body {
    views_in $top brk_c2_x1 -corners typ -dir out/views
    list [file exists [file join $top out views lib brenk_typ_1p20V_25C.lib]] \
        [file exists [file join $scratch elsewhere out]]
} -cleanup {
    cd $here
} -output * -match glob -result {1 0}

test views-3.7 {without -dir the views go to build/views under the project root} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    views_in $top brk_c2_x1 -corners typ
    file exists [file join $top build views lib brenk_typ_1p20V_25C.lib]
} -output * -match glob -result 1

foreach {index corners said} {
    8  {typ typ}                   {corner typ_1p20V_25C is named twice}
    9  {typ_1p20V_25C typ}         {corner typ_1p20V_25C is named twice}
    10 {slow typ slow_1p08V_125C}  {corner slow_1p08V_125C is named twice}
} {
    test views-3.$index "the corners $corners are refused and leave no folder" -setup {
        set top [project brk_c2_x1 brk_c2_x1]
    } -body {
        views_in $top brk_c2_x1 -corners $corners -dir [file join $top out]
    } -result [list 1 "brenk: brenk::views: $said" 1]
}

test views-3.11 {a cell name of 33 characters is refused} -setup {
    set top [project brk_c2_x1 brk_c2_x1]
} -body {
    views_in $top brk_[string repeat x 29] -corners typ -dir [file join $top out]
} -result [list 1 "brenk: brenk::views: cell name \"brk_[string repeat x 29]\" is longer than 32 characters" 1]

test views-3.12 {a cell name of 32 characters is read} -setup {
    set top [project brk_[string repeat x 28] brk_[string repeat x 28]]
} -body {
    lindex [views_in $top brk_[string repeat x 28] -corners typ -dir [file join $top out]] 0
} -output * -match glob -result 0

# ----------------------------------------------------------------------------
# Options not built yet
# ----------------------------------------------------------------------------

# The refusal of the recipe step, with stand-in families beside the real
# ones for the length of one test
proc recipe_answer {command option} {
    if {[catch {::brenk::recipe::$command $option} message]} {
        return $message
    }
    return "built by [dict get $message family]"
}

proc celem_option {args} {
    dict merge {inputs {a b} style dpl drive 1 load {} plus {} reset {} set {}
                out cmos name brk_test_x1} $args
}

proc stand_in {family variants} {
    namespace eval ::brenk::cells::$family {}
    proc ::brenk::cells::${family}::variants {} [list return $variants]
}

proc drop_stand_ins {} {
    foreach family [namespace children ::brenk::cells nokit_*] {
        namespace delete $family
    }
}

test views-2.1 {the real families build two DPL inputs at drive 1} -body {
    dict get [::brenk::recipe::celem [celem_option]] key
} -result dpl2_x1

test views-2.2 {a value that no family builds is named in the options' words} -setup {
    namespace delete ::brenk::cells::celem_static
} -body {
    list [recipe_answer celem [celem_option style static]] \
        [recipe_answer celem [celem_option inputs {a b c}]] \
        [recipe_answer celem [celem_option plus b]] \
        [recipe_answer celem [celem_option drive {} load 1e-14]] \
        [recipe_answer celem [celem_option style static reset rn]]
} -cleanup {
    source [file join $root cells celem_static.tcl]
} -result {{brenk: brenk::celem: -style static is not built yet} {brenk: brenk::celem: three inputs are not built yet} {brenk: brenk::celem: -plus is not built yet} {brenk: brenk::celem: -load is not built yet} {brenk: brenk::celem: -style static and -reset are not built yet}}

test views-2.3 {values built apart but not together are named as a combination} -setup {
    namespace delete ::brenk::cells::celem_static
    stand_in nokit_static static2_x2
} -body {
    list [recipe_answer celem [celem_option style static]] \
        [recipe_answer celem [celem_option drive 2]] \
        [recipe_answer celem [celem_option style static drive 4]]
} -cleanup {
    drop_stand_ins
    source [file join $root cells celem_static.tcl]
} -result {{brenk: brenk::celem: -style static with -drive 1 is not built yet} {brenk: brenk::celem: -style dpl with -drive 2 is not built yet} {brenk: brenk::celem: -drive 4 is not built yet}}

test views-2.4 {a flag that is off is named as without} -setup {
    namespace delete ::brenk::cells::celem_static
    stand_in nokit_static {static2_plus_x1 static2_x2}
} -body {
    list [recipe_answer celem [celem_option style static]] \
        [::brenk::recipe::family brenk::celem static2_plus_x1]
} -cleanup {
    drop_stand_ins
    source [file join $root cells celem_static.tcl]
} -result {{brenk: brenk::celem: -style static with -drive 1 without -plus is not built yet} nokit_static}

test views-2.5 {every built variant with a flag makes its absence unbuilt} -setup {
    namespace delete ::brenk::cells::celem_dpl ::brenk::cells::celem_static
    stand_in nokit_reset {dpl2_reset_x1}
} -body {
    recipe_answer celem [celem_option]
} -cleanup {
    drop_stand_ins
    source [file join $root cells celem_dpl.tcl]
    source [file join $root cells celem_static.tcl]
} -result {brenk: brenk::celem: a cell without -reset is not built yet}

test views-2.6 {a command that no family builds is refused by its name} -setup {
    namespace delete ::brenk::cells::mutex
} -body {
    list [recipe_answer mutex {drive 1 name brk_mutex2_x1}] \
        [recipe_answer hsctl {reset rn drive 1 name brk_hsctl_x1}]
} -cleanup {
    source [file join $root cells mutex.tcl]
} -result {{brenk: brenk::mutex is not built yet} {brenk: brenk::hsctl is not built yet}}

test views-2.7 {a command that a family builds is refused past its variants} -setup {
    namespace delete ::brenk::cells::mutex
    stand_in nokit_latch {hsctl_reset_x1}
} -body {
    list [recipe_answer hsctl {reset {} drive 1 name brk_hsctl_x1}] \
        [recipe_answer hsctl {reset rn drive 2 name brk_hsctl_x1}] \
        [recipe_answer mutex {drive 1 name brk_mutex2_x1}]
} -cleanup {
    drop_stand_ins
    source [file join $root cells mutex.tcl]
} -result {{brenk: brenk::hsctl: a cell without -reset is not built yet} {brenk: brenk::hsctl: -drive 2 is not built yet} {brenk: brenk::mutex is not built yet}}

test views-2.8 {a command that a family builds takes its ports and function from it} -setup {
    namespace delete ::brenk::cells::mutex
    stand_in nokit_mutex {mutex_x1}
    proc ::brenk::cells::nokit_mutex::ports {option} {return {r1 r2 g1 g2 VDD VSS}}
    proc ::brenk::cells::nokit_mutex::function {option} {return {kind mutex}}
    proc ::brenk::cells::nokit_mutex::recipe {option} {return {}}
    proc ::brenk::cells::nokit_mutex::arcs {recipe} {return {}}
} -body {
    set recipe [::brenk::recipe::mutex {drive 1 name brk_mutex2_x1}]
    lmap key {name family key ports function drive} {dict get $recipe $key}
} -cleanup {
    drop_stand_ins
    source [file join $root cells mutex.tcl]
} -result {brk_mutex2_x1 nokit_mutex mutex_x1 {r1 r2 g1 g2 VDD VSS} {kind mutex} 1}

foreach {index variant said} {
    9  domino2_x1          {has an unknown body "domino2"}
    10 dpl2                {ends in no size (x1 or load)}
    11 dpl2_x               {ends in no size (x1 or load)}
    12 dpl2_reset_plus_x1  {has flag "plus" out of place}
    13 dpl2_plus_plus_x1   {has flag "plus" out of place}
    14 hsctl_set_x1        {has flag "set" out of place}
    15 {}                  {has an unknown body ""}
} {
    test views-2.$index "a garbled family variant \"$variant\" fails every request" -setup {
        stand_in nokit_garbled [list $variant]
    } -body {
        list [recipe_answer celem [celem_option]] \
            [recipe_answer mutex {drive 1 name brk_mutex2_x1}]
    } -cleanup {
        drop_stand_ins
    } -result [lrepeat 2 "brenk: recipe key \"$variant\" $said"]
}

test views-2.16 {a variant that two families list is refused} -setup {
    stand_in nokit_twin dpl2_x1
} -body {
    recipe_answer celem [celem_option]
} -cleanup {
    drop_stand_ins
} -result {brenk: recipe key "dpl2_x1" is listed by families celem_dpl and nokit_twin}

# ----------------------------------------------------------------------------

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
