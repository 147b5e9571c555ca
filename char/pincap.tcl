# ============================================================================
# pincap.tcl   Input pin capacitance from the extracted netlist
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] arc.tcl]

namespace eval ::brenk::pincap {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Input edge, 20-80 % time in ns, drawn as a straight ramp
    variable slew 0.0966

    # Stimulus timing, s
    variable start   0.2e-9
    variable plateau 1.5e-9
    variable step    1e-12

    # ngspice stops a transient at this many times its nominal point count
    # (stop time over step), and the log reader then fails the run
    variable pointFactor 2

    # Every pin value must lie in (0, highest] pF. The bound sits above the
    # kit's largest input (sg13g2_inv_16 A, 0.0435 pF), so a value past it
    # means the source charged more than gates and wiring, for example
    # through a short to a supply or to an output.
    variable highest 0.05

    # Over one settled cycle the pin gives back what it took, so the two
    # edges of a state must agree within this fraction of their mean. A
    # larger gap means the window ended before the cell settled or the pin
    # carries DC current.
    variable edgeAgreement 0.02
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

# Every level pattern of the inputs other than pin, as a dict per pattern.
proc ::brenk::pincap::held_states {inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states [list {}]
    foreach name $others {
        set grown {}
        foreach state $states {
            lappend grown [dict merge $state [list $name 0]] [dict merge $state [list $name 1]]
        }
        set states $grown
    }
    return $states
}

proc ::brenk::pincap::state_label {state} {
    if {![dict size $state]} {
        return -
    }
    return [join [lmap {name level} $state {string cat $name = $level}] ,]
}

# Pulse of the driven pin and the limits of its measured edges, s. The
# first cycle lets the cell settle and only the second one is measured.
proc ::brenk::pincap::timing {} {
    variable slew
    variable start
    variable plateau
    set ramp   [expr {$slew * 1e-9 / ($::brenk::char::slewHigh - $::brenk::char::slewLow)}]
    set width  $plateau
    set period [expr {2.0 * ($ramp + $plateau)}]
    set rise   [expr {$start + $period}]
    set fall   [expr {$rise + $ramp + $plateau}]
    set stop   [expr {$start + 2.0 * $period}]
    return [dict create ramp $ramp width $width period $period rise $rise fall $fall stop $stop]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::brenk::pincap::deck {cell inputs cornerName ports netlistPath} {
    variable start
    variable step
    variable pointFactor
    set corner [::brenk::table::corner $cornerName]
    set vdd [dict get $corner vdd]
    set number ::brenk::char::spice_number

    # DUT nets by port
    set nets {}
    set supplies {}
    foreach port $ports {
        set key [string tolower $port]
        switch -- $key {
            vdd {lappend nets vdd; lappend supplies vdd}
            vss {lappend nets 0;   lappend supplies vss}
            default {lappend nets $key}
        }
    }
    if {[lsort $supplies] ne {vdd vss}} {
        error "$cell needs one VDD and one VSS port, has: $ports"
    }
    if {![llength $inputs]} {
        error "$cell has no inputs to measure"
    }
    foreach pin $inputs {
        if {[string tolower $pin] ni $nets || [string tolower $pin] in {vdd 0}} {
            error "$cell has no input port $pin"
        }
    }
    if {[llength [lsort -unique [string tolower $inputs]]] != [llength $inputs]} {
        error "input list names a pin twice: $inputs"
    }

    set time [timing]
    set lines [::brenk::char::deck_head "$cell input pin capacitance, $cornerName" \
                   $corner $netlistPath]

    lappend lines "* supply and cell"
    lappend lines "Vvdd vdd 0 $vdd"
    lappend lines "Xdut $nets $cell"
    lappend lines ""

    lappend lines "* inputs, set per run below"
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend lines "V$node $node 0 pulse(0 0 0 1n 1n 1n 2n)"
    }
    lappend lines ""

    # One transient per pin and held state. Each plot is destroyed after
    # its measurement, so a failed one leaves no value from the run before.
    set ramp   [$number [dict get $time ramp]]
    set from   [$number [dict get $time rise]]
    set middle [$number [dict get $time fall]]
    set to     [$number [dict get $time stop]]
    set tail   "$ramp [$number [dict get $time width]] [$number [dict get $time period]]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "stop after [expr {$pointFactor * int(ceil([dict get $time stop] / $step))}]"
    foreach pin $inputs {
        set node [string tolower $pin]
        foreach state [held_states $inputs $pin] {
            lappend lines "* $pin with [state_label $state]"
            lappend lines "alter @v$node\[pulse\] = \[ 0 $vdd [$number $start] $ramp $tail \]"
            dict for {name level} $state {
                set held [expr {$level ? $vdd : 0}]
                lappend lines "alter @v[string tolower $name]\[pulse\] = \[ $held $held 0 $ramp $tail \]"
            }
            lappend lines "tran [$number $step] $to 0 [$number $step]"
            lappend lines "meas tran rise integ i(v$node) from=$from to=$middle"
            lappend lines "meas tran fall integ i(v$node) from=$middle to=$to"
            lappend lines "let qrise = -rise"
            lappend lines "let qfall = fall"
            lappend lines "let last = time\[length(time) - 1\]"
            lappend lines "echo \"brk_charge $pin [state_label $state] \$&qrise \$&qfall \$&last\""
            lappend lines "destroy all"
        }
    }
    lappend lines "echo \"brk_end\""
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Reads one deck's output into a dict by pin of the held state with the
# larger mean and its rise, fall and mean capacitance in pF, plus every
# state under "states". Any ngspice error, failed measurement, garbled,
# repeated or missing line, and any value out of bounds is an error.
proc ::brenk::pincap::read_log {text inputs vdd} {
    variable highest
    variable edgeAgreement
    set stop [dict get [timing] stop]

    set expected {}
    foreach pin $inputs {
        foreach state [held_states $inputs $pin] {
            dict set expected $pin [state_label $state] {}
        }
    }

    set values {}
    foreach record [::brenk::char::records $text] {
        lassign $record lineNumber words line
        switch -- [lindex $words 0] {
            brk_charge {
                if {[llength $words] != 6} {
                    error "line $lineNumber has [expr {[llength $words] - 1}] fields, expected 5: $line"
                }
                lassign $words - pin label rise fall last
                if {![dict exists $expected $pin $label]} {
                    error "line $lineNumber names no expected pin and state: $line"
                }
                if {[dict exists $values $pin $label]} {
                    error "line $lineNumber repeats $pin with $label"
                }
                foreach value [list $rise $fall $last] {
                    if {![::brenk::char::is_number $value]} {
                        error "line $lineNumber has a value that is not a number: $line"
                    }
                }

                # ngspice clips an integral at the end of the run without a
                # word, so a transient that stopped early must be caught here.
                if {$last < $stop * (1 - 1e-6)} {
                    error "$pin with $label: transient ended at $last s, before [format %.4g $stop] s"
                }

                set pair {}
                foreach edge {rise fall} charge [list $rise $fall] {
                    set capacitance [expr {$charge / $vdd * 1e12}]
                    if {$capacitance <= 0} {
                        error "$pin with $label: $edge capacitance [format %.4g $capacitance] pF is not positive"
                    }
                    if {$capacitance > $highest} {
                        error "$pin with $label: $edge capacitance [format %.4g $capacitance] pF is above $highest pF"
                    }
                    lappend pair $capacitance
                }
                lassign $pair riseCap fallCap
                set mean [expr {($riseCap + $fallCap) / 2.0}]
                if {abs($riseCap - $fallCap) > $edgeAgreement * $mean} {
                    error "$pin with $label: rise [format %.4g $riseCap] pF and fall\
                        [format %.4g $fallCap] pF differ by more than [expr {$edgeAgreement * 100}] %"
                }
                dict set values $pin $label [dict create rise $riseCap fall $fallCap mean $mean]
            }
            default {
                error "line $lineNumber is not understood: $line"
            }
        }
    }

    # Worst state per pin
    set result {}
    dict for {pin labels} $expected {
        if {![dict exists $values $pin]} {
            error "pin $pin has no measurement"
        }
        set worst ""
        dict for {label -} $labels {
            if {![dict exists $values $pin $label]} {
                error "pin $pin with $label has no measurement"
            }
            set mean [dict get $values $pin $label mean]
            if {$worst eq "" || $mean > [dict get $values $pin $worst mean]} {
                set worst $label
            }
        }
        dict set result $pin [dict merge [dict get $values $pin $worst] \
            [dict create state $worst states [dict get $values $pin]]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Input pins from the cell's recipe, in the order the Liberty view uses.
proc ::brenk::pincap::recipe_inputs {path} {
    if {![file readable $path]} {
        error "recipe $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set recipe {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[catch {dict size $line}]} {
            error "recipe $path has a line that is no dict"
        }
        set recipe [dict merge $recipe $line]
    }
    if {![dict exists $recipe function]} {
        error "recipe $path has no function"
    }
    set inputs {}
    foreach key {inputs reset set} {
        if {[dict exists $recipe function $key]} {
            lappend inputs {*}[dict get $recipe function $key]
        }
    }
    return $inputs
}

proc ::brenk::pincap::prepare {cell inputs cornerName netlist folder} {
    lassign [::brenk::char::setup $cell $netlist $folder] ports copy
    set deckPath [file join $folder pincap.cir]
    set channel [open $deckPath w]
    puts -nonewline $channel [deck $cell $inputs $cornerName $ports $copy]
    close $channel
    return $deckPath
}

# One deck per corner, run at once; the pins of each that passed
proc ::brenk::pincap::run_corners {cell inputs netlist cornerNames runFolder} {
    set jobs {}
    set results {}
    foreach name $cornerNames {
        set folder [file normalize [file join $runFolder $name]]
        if {[catch {prepare $cell $inputs $name $netlist $folder} deckPath]} {
            dict set results $name [list error $deckPath]
            continue
        }
        lappend jobs $name $deckPath
    }
    set runs [::brenk::char::run_decks $jobs]

    set ordered {}
    foreach name $cornerNames {
        if {[dict exists $results $name]} {
            dict set ordered $name [dict get $results $name]
            continue
        }
        lassign [dict get $runs $name] status log
        if {$status eq "error"} {
            dict set ordered $name [list error $log]
            continue
        }
        set folder [file dirname [dict get $jobs $name]]
        set vdd [dict get [::brenk::table::corner $name] vdd]
        if {[catch {read_log $log $inputs $vdd} pins]} {
            dict set ordered $name [list error "$pins (log in $folder)"]
            continue
        }
        dict set ordered $name [list ok $pins]
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc ::brenk::pincap::round {value} {
    return [format %.4g $value]
}

# Text of build/char/CELL.tcl, one pincap dict per corner with each pin's
# worst-state mean, and the measured states as comments.
proc ::brenk::pincap::data_text {command results} {
    set lines [list "# Generated by char/pincap.tcl: $command"]
    dict for {corner pins} $results {
        dict for {pin value} $pins {
            dict for {label edges} [dict get $value states] {
                lappend lines [format "# %-16s %-4s %-8s rise %-9s fall %-9s mean %s pF" \
                    $corner $pin $label [round [dict get $edges rise]] \
                    [round [dict get $edges fall]] [round [dict get $edges mean]]]
            }
        }
    }
    dict for {corner pins} $results {
        set pincap {}
        dict for {pin value} $pins {
            lappend pincap $pin [round [dict get $value mean]]
        }
        lappend lines [list pincap_$corner $pincap]
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::brenk::pincap::main {arguments} {
    variable root
    set options [dict create \
        -cell    brk_c2_x1 \
        -netlist "" \
        -inputs  "" \
        -out     "" \
        -corners [::brenk::table::names] \
        -run     /tmp/brenk_pincap]
    set options [::brenk::char::parse_options $options $arguments]
    set cell    [dict get $options -cell]
    set netlist [dict get $options -netlist]
    set inputs [dict get $options -inputs]
    if {$inputs eq ""} {
        set inputs [recipe_inputs [file join $root build cells $cell $cell.recipe]]
    }

    set results [run_corners $cell $inputs $netlist [dict get $options -corners] \
        [dict get $options -run]]

    set failed 0
    set measured {}
    dict for {corner outcome} $results {
        lassign $outcome status pins
        if {$status eq "error"} {
            puts stderr "$corner: $pins"
            set failed 1
            continue
        }
        dict set measured $corner $pins
        dict for {pin value} $pins {
            puts [format "%-16s %-4s %-8s rise %-9s fall %-9s mean %s pF" $corner $pin \
                [dict get $value state] [round [dict get $value rise]] \
                [round [dict get $value fall]] [round [dict get $value mean]]]
        }
    }

    set out [dict get $options -out]
    if {$failed || $out eq ""} {
        return $failed
    }
    set command [join [list tclsh char/pincap.tcl {*}$arguments]]
    file mkdir [file dirname $out]
    ::brenk::files::write $out [data_text $command $measured]
    puts "wrote $out"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::brenk::pincap::main $::argv} failed]} {
        puts stderr "pincap.tcl: $failed"
        exit 2
    }
    exit $failed
}
