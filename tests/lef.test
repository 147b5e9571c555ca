# ============================================================================
# lef.test   Tests of the LEF access points and properties
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl brenk brenk.tcl]
source [file join $root tests helpers.tcl]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A Magic-style macro, 1.92 um wide, with signal pins and Metal2 rectangles
proc macro {pins {m2 {}}} {
    set lines [list "VERSION 5.7 ;" "MACRO t" "  CLASS CORE ;" \
                   "  SIZE 1.920 BY 3.780 ;" "  SITE CoreSite ;"]
    dict for {pin rects} $pins {
        lappend lines "  PIN $pin" "    DIRECTION INPUT ;" "    USE SIGNAL ;" \
            "    PORT" "      LAYER Metal1 ;"
        foreach rect $rects {
            lappend lines "        RECT [join $rect " "] ;"
        }
        lappend lines "    END" "  END $pin"
    }
    lappend lines "  PIN VDD" "    DIRECTION INOUT ;" "    USE POWER ;" "    PORT" \
        "      LAYER Metal1 ;" "        RECT 0.000 3.560 1.920 4.000 ;" \
        "        RECT 0.855 2.000 1.065 3.560 ;" "    END" "  END VDD"
    if {[llength $m2]} {
        lappend lines "  OBS" "      LAYER Metal2 ;"
        foreach rect $m2 {
            lappend lines "        RECT [join $rect " "] ;"
        }
        lappend lines "  END"
    }
    lappend lines "END t" "END LIBRARY"
    return [join $lines "\n"]
}

proc access {pins {m2 {}}} {
    ::brenk::lef::access_text [::brenk::lef::access [macro $pins $m2]]
}

# ----------------------------------------------------------------------------
# Via fit inside the pin
# ----------------------------------------------------------------------------

test lef-1.1 {the committed LEF states the access points of its own shapes} -body {
    set text [contents [file join $root lef brk_c2_x1.lef]]
    regexp {PROPERTY brenkPinTracks "([^"]*)"} $text -> stated
    list [expr {$stated eq [::brenk::lef::access_text [::brenk::lef::access $text]]}] $stated
} -result {1 {a:1.44@2.945-3.275 b:0.96@1.720-2.085 q:7.68@1.585-1.820}}

test lef-1.2 {a pin exactly as large as the upright Metal1 pad holds one via} -body {
    access {a {{0.855 1.000 1.065 1.290}}}
} -result {a:0.96@1.145}

test lef-1.3 {a pin 5 nm narrower holds none} -body {
    access {a {{0.860 1.000 1.065 1.290}}}
} -result {a:}

test lef-1.4 {a pin exactly as large as the flat Metal1 pad holds one via} -body {
    access {a {{0.815 1.000 1.105 1.210}}}
} -result {a:0.96@1.105}

test lef-1.5 {a pad made of two rectangles counts as one} -body {
    access {a {{0.815 1.000 0.960 1.210} {0.960 1.000 1.105 1.210}}}
} -result {a:0.96@1.105}

test lef-1.6 {the via range is the same with the rectangles in either order} -body {
    list [access {a {{0.855 1.000 1.065 1.400} {0.700 1.400 1.065 1.600}}}] \
        [access {a {{0.700 1.400 1.065 1.600} {0.855 1.000 1.065 1.400}}}]
} -result {a:0.96@1.145-1.455 a:0.96@1.145-1.455}

test lef-1.7 {heights where only the flat pad fits are listed apart} -body {
    access {a {{0.815 1.000 1.105 1.210} {0.855 1.210 1.065 1.500} {0.815 1.500 1.105 1.710}}}
} -result {a:0.96@1.105,0.96@1.145-1.565,0.96@1.605}

test lef-1.8 {pads apart on one track give two ranges} -body {
    access {a {{0.815 1.000 1.105 1.210} {0.815 1.600 1.105 1.810}}}
} -result {a:0.96@1.105,0.96@1.705}

test lef-1.9 {tracks are listed from left to right} -body {
    access {a {{0.815 1.000 1.105 1.210}} b {{1.295 1.000 1.585 1.210} {0.335 1.000 0.625 1.210}}}
} -result {a:0.96@1.105 b:0.48@1.105,1.44@1.105}

test lef-1.10 {a power pin over a track gives no point} -body {
    dict keys [::brenk::lef::access [macro {a {{0.815 1.000 1.105 1.210}}}]]
} -result {a}

# ----------------------------------------------------------------------------
# Metal2 around the via
# ----------------------------------------------------------------------------

test lef-2.1 {Metal2 at exactly its spacing from the via leaves the point} -body {
    access {a {{0.815 1.000 1.105 1.210}}} {{0.450 0.000 0.650 3.780}}
} -result {a:0.96@1.105}

test lef-2.2 {Metal2 5 nm nearer takes it} -body {
    access {a {{0.815 1.000 1.105 1.210}}} {{0.455 0.000 0.655 3.780}}
} -result {a:}

test lef-2.3 {Metal2 above the pin leaves the way down} -body {
    access {a {{0.815 1.000 1.105 1.210}}} {{0.860 2.000 1.060 3.000}}
} -result {a:0.96@1.105}

test lef-2.4 {Metal2 above and below closes both ways} -body {
    access {a {{0.815 1.000 1.105 1.210}}} {{0.860 2.000 1.060 3.000} {0.860 0.100 1.060 0.500}}
} -result {a:}

test lef-2.5 {Metal2 over the pin itself takes it} -body {
    access {a {{0.815 1.000 1.105 1.210}}} {{0.860 0.900 1.060 1.300}}
} -result {a:}

test lef-2.6 {a flat Metal2 pad clears Metal2 that ends below the via} -body {
    access {a {{1.210 2.840 1.660 3.100}}} {{1.340 0.780 1.540 2.635}}
} -result {a:1.44@2.945-2.995}

# ----------------------------------------------------------------------------
# Bad input and the property
# ----------------------------------------------------------------------------

test lef-3.1 {a rectangle that is no number fails} -body {
    ::brenk::lef::access [string map {"RECT 0.815 1.000" "RECT 0.815 1.0x0"} \
        [macro {a {{0.815 1.000 1.105 1.210}}}]]
} -returnCodes error -match glob -result {LEF line * is no rectangle: RECT 0.815 1.0x0 1.105 1.210 ;}

test lef-3.2 {a rectangle with three numbers fails} -body {
    ::brenk::lef::access [string map {"RECT 0.815 1.000 1.105 1.210" "RECT 0.815 1.000 1.105"} \
        [macro {a {{0.815 1.000 1.105 1.210}}}]]
} -returnCodes error -match glob -result {LEF line * is no rectangle: *}

test lef-3.3 {a macro without a size fails} -body {
    ::brenk::lef::access [string map {"  SIZE 1.920 BY 3.780 ;" ""} \
        [macro {a {{0.815 1.000 1.105 1.210}}}]]
} -returnCodes error -result {LEF has no SIZE line}

test lef-3.4 {a pin without a via fails the writer} -body {
    ::brenk::lef::annotate [macro {a {{0.815 1.000 1.105 1.210}} b {{0.400 1.000 0.560 1.160}}}] t 4
} -returnCodes error -result {brenk: t: pin b has no Metal2 track that holds a Via1}

test lef-3.5 {the writer puts sites and points after the SITE line} -body {
    set text [::brenk::lef::annotate [macro {a {{0.815 1.000 1.105 1.210}}}] t 4]
    set lines [split $text "\n"]
    set at [lsearch $lines "  SITE CoreSite ;"]
    lrange $lines $at [expr {$at + 2}]
} -result {{  SITE CoreSite ;} {  PROPERTY brenkSites 4 ;} {  PROPERTY brenkPinTracks "a:0.96@1.105" ;}}

# The cell left under the name after a rename that went wrong
test lef-3.6 {a LEF of another macro fails the writer} -body {
    ::brenk::lef::annotate [macro {a {{0.815 1.000 1.105 1.210}}}] sg13_lv_nmos_CCEV7R 4
} -returnCodes error -result {brenk: LEF written for sg13_lv_nmos_CCEV7R describes t}

test lef-3.7 {a LEF of two macros fails the writer} -body {
    set text [macro {a {{0.815 1.000 1.105 1.210}}}]
    ::brenk::lef::annotate "$text\n[string map {"MACRO t" "MACRO u"} $text]" t 4
} -returnCodes error -result {brenk: LEF written for t describes t, u}

test lef-3.8 {a LEF without a macro fails the writer} -body {
    ::brenk::lef::annotate "VERSION 5.7 ;\nEND LIBRARY\n" t 4
} -returnCodes error -result {brenk: LEF written for t describes no macro}

# ----------------------------------------------------------------------------
# Metal1 obstruction and obsolete statements
# ----------------------------------------------------------------------------

# A pin at 1000..1290 by 1000..1500 in a cell 8160 wide, halo 400
set pin {1000 1000 1290 1500}

proc halo {} {
    set ::brenk::rules::obs_halo
}

test lef-4.1 {obstruction at exactly the halo becomes coarse, 5 nm nearer stays} -body {
    list [::brenk::lef::coarse {{1690 1000 1850 1160}} [list $::pin] 8160] \
        [::brenk::lef::coarse {{1685 1000 1850 1160}} [list $::pin] 8160]
} -result {{{1690 1000 1850 1160}} {{1685 1000 1850 1160}}}

test lef-4.2 {obstruction within the halo of a side stays as drawn} -body {
    list [::brenk::lef::coarse {{395 2000 700 2160}} [list $::pin] 8160] \
        [::brenk::lef::coarse {{3000 2000 7765 2160}} [list $::pin] 8160]
} -result {{{395 2000 700 2160}} {{3000 2000 7765 2160}}}

test lef-4.3 {coarse rectangles cover every far shape and keep the halo from the pin} -body {
    set rects {{400 200 3000 360} {1500 1700 1800 1900} {2000 600 2300 900}
               {2500 2400 7000 2560} {5000 300 5200 3400}}
    set coarse [::brenk::lef::coarse $rects [list $::pin] 8160]
    set near {}
    foreach rect $coarse {
        if {$rect ni $rects && [::brenk::place::gap $rect $::pin] < [halo]} {
            lappend near $rect
        }
    }
    list [lmap rect $rects {covered $rect $coarse}] $near
} -result {{1 1 1 1 1} {}}

test lef-4.4 {the coarse rectangles are the same with the shapes in either order} -body {
    set rects {{1500 1700 1800 1900} {2000 600 2300 900} {2500 2400 7000 2560}}
    expr {[lsort [::brenk::lef::coarse $rects [list $::pin] 8160]]
          eq [lsort [::brenk::lef::coarse [lreverse $rects] [list $::pin] 8160]]}
} -result 1

test lef-4.5 {the abstract keeps Metal2 and pins and rewrites only Metal1} -body {
    set text [macro {a {{1.000 1.000 1.290 1.500}}} {{0.380 0.780 0.580 2.635}}]
    set text [string map [list "  OBS\n      LAYER Metal2 ;" \
        "  OBS\n      LAYER Metal1 ;\n        RECT 3.000 2.000 3.160 3.000 ;\n      LAYER Metal2 ;"] $text]
    set out [::brenk::lef::abstract $text]
    list [regexp {RECT 3.000 2.000 [0-9.]+ 3.000 ;} $out] \
        [regexp {LAYER Metal2 ;\n        RECT 0.380 0.780 0.580 2.635 ;} $out] \
        [regexp {PIN a\n.*RECT 1.000 1.000 1.290 1.500 ;} $out]
} -result {1 1 1}

test lef-4.6 {an obstruction line that is no rectangle fails} -body {
    ::brenk::lef::abstract "MACRO t\n  SIZE 1.920 BY 3.780 ;\n  OBS\n      LAYER Metal1 ;\n        RECT 1.0 2.0 x 3.0 ;\n  END\nEND t"
} -returnCodes error -result {LEF line 5 is no rectangle: RECT 1.0 2.0 x 3.0 ;}

test lef-4.7 {NOWIREEXTENSIONATPIN is left out and the rest kept} -body {
    ::brenk::lef::current "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;"
} -result {VERSION 5.7 ;
  DIVIDERCHAR "/" ;}

test lef-4.8 {the committed LEF has no obsolete statement} -body {
    regexp -line {^\s*NOWIREEXTENSIONATPIN} [contents [file join $root lef brk_c2_x1.lef]]
} -result 0

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
