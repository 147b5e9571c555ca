# ============================================================================
# constraint.tcl   Recovery and removal of a reset against a data input
# ============================================================================
#
# A reset that is released while a data input moves leaves the cell in one
# of two states. Recovery is the least time from the reset's release to the
# data edge at which the release still counts: the output completes its
# release edge no more than pushout later than with no data edge. Removal is
# the least time from the data edge to the release at which the data edge
# still counts: the output stays within glitch of its rail. Both are searched
# over the 4 by 4 constraint grid in one ngspice process per table, each
# point's search seeded from its neighbour's result.

package require Tcl 8.6

if {[info commands ::brenk::char::deck_head] eq ""} {
    source [file join [file dirname [file normalize [info script]]] arc.tcl]
}

namespace eval ::brenk::constraint {
    # The output's load, pF: the grid's smallest
    variable load 0.001

    # Release edge no later than this fraction past its delay alone
    variable pushout 0.1

    # Output no further than this fraction of VDD from the rail it holds
    variable glitch 0.1

    # The search: first half width around the seed, resolution, the
    # largest separation either way (each is tried before a point is given
    # up) and the most transients per point, s
    variable width      0.05e-9
    variable resolution 1e-12
    variable span       3.0e-9
    variable tries      30

    # Time before the earlier edge and after the later one, s
    variable lead   0.3e-9
    variable settle 2.0e-9

    # The step limit, and the point limit of each transient
    variable steps      400
    variable pointLimit 800
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# arc holds cell, constraint (recovery or removal), pin and edge (the
# reset's release), related and related_edge (the data edge), output,
# output_edge (the release's edge at the output) and start (every input's
# level, held but for the two that move).
proc ::brenk::constraint::deck {arc cornerName ports netlistPath} {
    variable load
    variable pushout
    variable glitch
    variable width
    variable resolution
    variable span
    variable tries
    variable lead
    variable settle
    variable steps
    variable pointLimit

    set grid   [::brenk::table::constraint]
    set corner [::brenk::table::corner $cornerName]
    set vdd    [dict get $corner vdd]
    foreach key {cell constraint pin edge related related_edge output output_edge start} {
        if {![dict exists $arc $key]} {
            error "constraint arc has no $key"
        }
    }
    dict with arc {}
    if {$constraint ni {recovery removal}} {
        error "constraint is recovery or removal, not \"$constraint\""
    }
    foreach value [list $edge $related_edge $output_edge] {
        if {$value ni {rise fall}} {
            error "edges are rise or fall, not \"$value\""
        }
    }
    if {$pin eq $related} {
        error "pin $pin is both constrained and related"
    }
    foreach name [list $pin $related] what {edge related_edge} {
        if {![dict exists $start $name]} {
            error "start levels lack $name"
        }
        if {[dict get $start $name] != ([dict get $arc $what] eq "fall")} {
            error "pin $name must start at [expr {[dict get $arc $what] eq "fall"}]"
        }
    }

    set nets [::brenk::char::dut_nets $cell $ports [list $output {*}[dict keys $start]]]
    set n ::brenk::char::spice_number
    set half [$n [expr {0.5 * $vdd}]]
    set scale [$n [expr {$::brenk::char::slewHigh - $::brenk::char::slewLow}]]
    set constrained [string tolower $pin]
    set data [string tolower $related]
    set out [string tolower $output]
    set pinLevels [expr {$edge eq "rise" ? "0 $vdd" : "$vdd 0"}]
    set dataLevels [expr {$related_edge eq "rise" ? "0 $vdd" : "$vdd 0"}]
    set dataStill [expr {$related_edge eq "rise" ? "0 0" : "$vdd $vdd"}]
    set toward [expr {$output_edge eq "rise" ? "gt" : "lt"}]
    set away [expr {$output_edge eq "rise" ? "lt" : "gt"}]
    set end [$n [expr {$output_edge eq "rise" ? (1 - $glitch) * $vdd : $glitch * $vdd}]]
    set rest [$n [expr {$output_edge eq "rise" ? $glitch * $vdd : (1 - $glitch) * $vdd}]]
    set extreme [expr {$output_edge eq "rise" ? "max" : "min"}]

    set lines [::brenk::char::deck_head \
        "$cell $constraint of $pin $edge against $related $related_edge, $cornerName" \
        $corner $netlistPath]
    lappend lines "* supply and load"
    lappend lines "Vvdd vdd 0 $vdd"
    lappend lines "Cload $out 0 [$n [expr {$load * 1e-12}]]"
    lappend lines "Xdut $nets $cell"
    lappend lines ""
    lappend lines "* inputs; the two that move are set for each transient"
    dict for {name level} $start {
        if {$level ni {0 1}} {
            error "pin $name has level $level, not 0 or 1"
        }
        set node [string tolower $name]
        set from [expr {$level ? $vdd : 0}]
        if {$name eq $pin || $name eq $related} {
            lappend lines "V$node $node 0 pulse($from $from 1n 1n 1n 1 2)"
        } else {
            lappend lines "V$node $node 0 $from"
        }
    }
    lappend lines ""

    # The reset's 50 % point comes at centre; the data edge's at centre +
    # x for recovery and centre - x for removal. Each point searches x
    # with pass known at hi and fail known at lo, first widening the
    # bracket around the seed and then halving it.
    set sign [expr {$constraint eq "recovery" ? 1 : -1}]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "stop after $pointLimit"
    lappend lines "compose slews values [lmap value $grid {$n [expr {$value * 1e-9}]}]"
    lappend lines "echo \"brk_grid [llength $grid] [llength $grid]\""
    lappend lines "let seed = 0"
    lappend lines "let i = 0"
    lappend lines "while i < [llength $grid]"
    lappend lines "  let rampc = slews\[i\] / $scale"
    lappend lines "  let centre = [$n $lead] + rampc / 2 + [$n [expr {[lindex $grid end] * 1e-9}]] / $scale / 2 + [$n $span]"
    lappend lines "  let tstop = centre + [$n $span] + rampc / 2 + [$n [expr {[lindex $grid end] * 1e-9}]] / $scale / 2 + [$n $settle]"
    lappend lines "  let tmax = tstop / $steps"
    lappend lines "  let at = centre - rampc / 2"
    lappend lines "  alter @v$constrained\[pulse\] = \[ $pinLevels \$&at \$&rampc \$&rampc 1 2 \]"
    lappend lines "  alter @v$data\[pulse\] = \[ $dataStill 1e-9 1e-9 1e-9 1 2 \]"
    lappend lines "  tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines "  meas tran nominal trig v($constrained) val=$half $edge=1 targ v($out) val=$half $output_edge=1"
    lappend lines "  let late = centre + nominal * [$n [expr {1 + $pushout}]]"
    lappend lines "  set late = \"\$&late\""
    lappend lines "  echo \"brk_nominal \$&i \$&nominal\""
    lappend lines "  destroy all"
    lappend lines "  if i gt 0"
    lappend lines "    let seed = first"
    lappend lines "  end"
    lappend lines "  let j = 0"
    lappend lines "  while j < [llength $grid]"
    lappend lines "    let rampr = slews\[j\] / $scale"
    lappend lines "    let lo = seed - [$n $width]"
    lappend lines "    let hi = seed + [$n $width]"
    lappend lines "    let step = [$n $width]"
    lappend lines "    let known = 0"
    lappend lines "    let phase = 0"
    lappend lines "    let count = 0"
    lappend lines "    while phase lt 3"
    lappend lines "      let x = (lo + hi) / 2"
    lappend lines "      if phase eq 0"
    lappend lines "        let x = hi"
    lappend lines "      end"
    lappend lines "      if phase eq 1"
    lappend lines "        let x = lo"
    lappend lines "      end"
    lappend lines "      let at = centre + [expr {$sign}] * x - rampr / 2"
    lappend lines "      alter @v$data\[pulse\] = \[ $dataLevels \$&at \$&rampr \$&rampr 1 2 \]"
    lappend lines "      tran \$&tmax \$&tstop 0 \$&tmax"
    if {$constraint eq "recovery"} {
        lappend lines "      meas tran there find v($out) at=\$late"
        lappend lines "      let final = v($out)\[length(v($out)) - 1\]"
        lappend lines "      let pass = (there $toward $half) and (final $toward $end)"
    } else {
        lappend lines "      meas tran peak $extreme v($out) from=0 to=\$&tstop"
        lappend lines "      let pass = peak $away $rest"
    }
    lappend lines "      set passed = 0"
    lappend lines "      if pass"
    lappend lines "        set passed = 1"
    lappend lines "      end"
    lappend lines "      echo \"brk_try \$&i \$&j \$&x \$passed\""
    lappend lines "      destroy all"
    lappend lines "      let count = count + 1"
    lappend lines "      if phase eq 0"
    lappend lines "        if \$passed"
    lappend lines "          let phase = 1 + known"
    lappend lines "        else"
    lappend lines "          let lo = hi"
    lappend lines "          let known = 1"
    lappend lines "          if hi ge [$n $span]"
    lappend lines "            let phase = 4"
    lappend lines "          end"
    lappend lines "          let step = step * 2"
    lappend lines "          let hi = hi + step"
    lappend lines "          if hi gt [$n $span]"
    lappend lines "            let hi = [$n $span]"
    lappend lines "          end"
    lappend lines "        end"
    lappend lines "      else"
    lappend lines "        if phase eq 1"
    lappend lines "          if \$passed"
    lappend lines "            let hi = lo"
    lappend lines "            if lo le -[$n $span]"
    lappend lines "              let phase = 4"
    lappend lines "            end"
    lappend lines "            let step = step * 2"
    lappend lines "            let lo = lo - step"
    lappend lines "            if lo lt -[$n $span]"
    lappend lines "              let lo = -[$n $span]"
    lappend lines "            end"
    lappend lines "          else"
    lappend lines "            let phase = 2"
    lappend lines "          end"
    lappend lines "        else"
    lappend lines "          if \$passed"
    lappend lines "            let hi = x"
    lappend lines "          else"
    lappend lines "            let lo = x"
    lappend lines "          end"
    lappend lines "        end"
    lappend lines "      end"
    lappend lines "      if (phase eq 2) and (hi - lo le [$n $resolution])"
    lappend lines "        let phase = 3"
    lappend lines "      end"
    lappend lines "      if (phase lt 3) and (count ge $tries)"
    lappend lines "        let phase = 4"
    lappend lines "      end"
    lappend lines "    end"
    lappend lines "    if phase eq 3"
    lappend lines "      echo \"brk_point \$&i \$&j \$&hi \$&count\""
    lappend lines "    else"
    lappend lines "      echo \"brk_open \$&i \$&j \$&lo \$&hi \$&count\""
    lappend lines "    end"
    lappend lines "    let seed = hi"
    lappend lines "    if j eq 0"
    lappend lines "      let first = hi"
    lappend lines "    end"
    lappend lines "    let j = j + 1"
    lappend lines "  end"
    lappend lines "  let i = i + 1"
    lappend lines "end"
    lappend lines "echo \"brk_end\""
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# The 4 by 4 table in ns, one row per constrained-pin slew. A point whose
# search did not close, a missing or repeated point or nominal delay, or any
# line the deck does not write fails the log.
proc ::brenk::constraint::read_log {text size} {
    set grid ""
    set nominal {}
    set points {}
    foreach record [::brenk::char::records $text] {
        lassign $record lineNumber words line
        switch -- [lindex $words 0] {
            brk_grid {
                if {$grid ne ""} {
                    error "line $lineNumber repeats the grid"
                }
                if {[lrange $words 1 end] ne [list $size $size]} {
                    error "line $lineNumber gives a grid other than ${size}x$size: $line"
                }
                set grid $size
            }
            brk_nominal {
                if {$grid eq "" || [llength $words] != 3
                        || ![index_ok [lindex $words 1] $size]
                        || ![::brenk::char::is_number [lindex $words 2]]} {
                    error "line $lineNumber is not a nominal delay line: $line"
                }
                if {[lindex $words 2] <= 0} {
                    error "line $lineNumber gives a nominal delay that is not positive: $line"
                }
                if {[dict exists $nominal [lindex $words 1]]} {
                    error "line $lineNumber repeats a nominal delay"
                }
                dict set nominal [lindex $words 1] [lindex $words 2]
            }
            brk_try {
                if {$grid eq "" || [llength $words] != 5
                        || ![index_ok [lindex $words 1] $size]
                        || ![index_ok [lindex $words 2] $size]
                        || ![::brenk::char::is_number [lindex $words 3]]
                        || [lindex $words 4] ni {0 1}} {
                    error "line $lineNumber is not a try line: $line"
                }
            }
            brk_point {
                if {$grid eq "" || [llength $words] != 5
                        || ![index_ok [lindex $words 1] $size]
                        || ![index_ok [lindex $words 2] $size]
                        || ![::brenk::char::is_number [lindex $words 3]]
                        || ![string is digit -strict [lindex $words 4]]} {
                    error "line $lineNumber is not a point line: $line"
                }
                set key [lrange $words 1 2]
                if {![dict exists $nominal [lindex $key 0]]} {
                    error "line $lineNumber comes before its row's nominal delay"
                }
                if {[dict exists $points $key]} {
                    error "line $lineNumber repeats point $key"
                }
                dict set points $key [lindex $words 3]
            }
            brk_open {
                error "point [lrange $words 1 2]: the search did not close: $line"
            }
            default {
                error "line $lineNumber is not understood: $line"
            }
        }
    }
    if {$grid eq ""} {
        error "log has no grid line"
    }
    set table {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set column 0} {$column < $size} {incr column} {
            if {![dict exists $points [list $row $column]]} {
                error "point $row $column is missing"
            }
            lappend values [format %.6g [expr {[dict get $points [list $row $column]] * 1e9}]]
        }
        lappend table $values
    }
    return $table
}

proc ::brenk::constraint::index_ok {value size} {
    return [expr {[regexp {^(0|[1-9]\d*)$} $value] && $value < $size}]
}
