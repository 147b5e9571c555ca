# ============================================================================
# celem_walk.tcl   C-element next-state rule and vector walks
# ============================================================================

namespace eval ::walk {
    # Lines of FAIL that the testbench prints before it goes quiet
    variable shown 10
}

proc ::walk::fail {message} {
    return -code error -errorcode {BRENK WALK} "walk: $message"
}

proc ::walk::field {cell key} {
    set function [dict get $cell function]
    expr {[dict exists $function $key] ? [dict get $function $key] : ""}
}

# Testbench port order: inputs, then reset, then set
proc ::walk::ports {cell} {
    concat [field $cell inputs] [field $cell reset] [field $cell set]
}

# ----------------------------------------------------------------------------
# Next-state rule
# ----------------------------------------------------------------------------

# Transition for known levels (a dict of port and 0 or 1): 1, 0, x or hold.
# Output q rises when every input is 1 and falls when every input that is
# not a plus input is 0. A low reset forces 0 and a low set forces 1. Both
# low give x, which is a choice, because the circuit does not define that
# state, and the model says so in its comment.
proc ::walk::action {cell levels} {
    set reset [field $cell reset]
    set set   [field $cell set]
    set plus  [field $cell plus]
    set reset_low [expr {$reset ne "" && [dict get $levels $reset] == 0}]
    set set_low   [expr {$set ne "" && [dict get $levels $set] == 0}]

    if {$reset_low && $set_low} {
        return x
    }
    if {$reset_low} {
        return 0
    }
    if {$set_low} {
        return 1
    }

    set high 1
    set low 1
    foreach input [field $cell inputs] {
        set level [dict get $levels $input]
        if {$level != 1} {
            set high 0
        }
        if {$level != 0 && $input ni $plus} {
            set low 0
        }
    }
    if {$high} {
        return 1
    }
    if {$low} {
        return 0
    }
    return hold
}

# Next q for a vector (one character of 0, 1 or x a port) from stored q.
# Every x is resolved both ways. Rule documented, which the model states,
# gives x as soon as the resolutions differ in their transition, even where
# q would end the same (a rise against a hold at q = 1). Rule exact gives x
# only where the resulting q differs.
proc ::walk::next {cell vector q {rule documented}} {
    set ports [ports $cell]
    set levels [split $vector ""]
    if {[llength $levels] != [llength $ports]} {
        fail "vector \"$vector\" does not match ports $ports"
    }
    if {[llength [lsearch -all -not -regexp $levels {^[01x]$}]] || $q ni {0 1 x}} {
        fail "vector \"$vector\" or q \"$q\" is not made of 0, 1 and x"
    }
    set unknown [lsearch -all $levels x]

    set actions {}
    set outcomes {}
    for {set pick 0} {$pick < (1 << [llength $unknown])} {incr pick} {
        set resolved $levels
        set bit 0
        foreach position $unknown {
            lset resolved $position [expr {($pick >> $bit) & 1}]
            incr bit
        }
        set action [action $cell [concat {*}[lmap port $ports level $resolved {list $port $level}]]]
        dict set actions $action 1
        dict set outcomes [expr {$action eq "hold" ? $q : $action}] 1
    }

    switch -- $rule {
        documented {set spread $actions}
        exact      {set spread $outcomes}
        default    {fail "unknown rule \"$rule\""}
    }
    if {[dict size $spread] > 1} {
        return x
    }
    lindex [dict keys $outcomes] 0
}

# ----------------------------------------------------------------------------
# Walk
# ----------------------------------------------------------------------------

proc ::walk::vectors {width values} {
    set vectors {""}
    for {set position 0} {$position < $width} {incr position} {
        set longer {}
        foreach vector $vectors {
            foreach value $values {
                lappend longer $vector$value
            }
        }
        set vectors $longer
    }
    return $vectors
}

# Vectors that a walk may apply after the given one. With changes "one",
# only those that differ from it at exactly one port.
proc ::walk::targets {vector vectors changes} {
    if {$changes ni {any one}} {
        fail "unknown change kind \"$changes\""
    }
    lmap other $vectors {
        if {$other eq $vector} continue
        if {$changes eq "one"} {
            set apart 0
            foreach level [split $vector ""] wanted [split $other ""] {
                incr apart [expr {$level ne $wanted}]
            }
            if {$apart != 1} continue
        }
        set other
    }
}

# Steps {vector q} that take every vector to every other vector it may go
# to, in every stored q that can occur at the first one. The walk starts at
# power-up, with every input and q at x, and the first step may go to any
# vector. Edges are taken in a fixed order: the first open edge whose target
# still has open edges, else the first open edge, else the shortest path to
# the nearest node that has one.
proc ::walk::walk {cell {values {0 1 x}} {changes any}} {
    set vectors [vectors [llength [ports $cell]] $values]
    set start [list [string repeat x [llength [ports $cell]]] x]

    # Next-state table and allowed changes
    foreach vector $vectors {
        foreach q {0 1 x} {
            set table($vector,$q) [next $cell $vector $q]
        }
        set after($vector) [targets $vector $vectors $changes]
    }
    if {[lindex $start 0] ni $vectors} {
        set after([lindex $start 0]) $vectors
    }

    # Reachable nodes
    set seen($start) 1
    set queue [list $start]
    set reachable {}
    while {[llength $queue]} {
        set queue [lassign $queue node]
        lassign $node from q
        if {$from in $vectors} {
            lappend reachable $node
        }
        foreach vector $after($from) {
            set target [list $vector $table($vector,$q)]
            if {![info exists seen($target)]} {
                set seen($target) 1
                lappend queue $target
            }
        }
    }

    # Open edges
    set open 0
    foreach node $reachable {
        set edges($node) $after([lindex $node 0])
        incr open [llength $edges($node)]
    }
    if {![info exists edges($start)]} {
        set edges($start) {}
    }

    set steps {}
    set node $start
    while {$open > 0} {
        lassign $node from q
        if {[llength $edges($node)]} {
            set chosen [lindex $edges($node) 0]
            foreach vector $edges($node) {
                if {[llength $edges([list $vector $table($vector,$q)])]} {
                    set chosen $vector
                    break
                }
            }
            set path [list $chosen]
        } else {
            set path [route $node table after edges]
        }

        foreach vector $path {
            set at [lsearch -exact $edges($node) $vector]
            if {$at >= 0} {
                set edges($node) [lreplace $edges($node) $at $at]
                incr open -1
            }
            set node [list $vector $table($vector,[lindex $node 1])]
            lappend steps $node
        }
    }
    return $steps
}

# Vectors of the shortest path from a node to the nearest one with open edges
proc ::walk::route {start tableName afterName edgesName} {
    upvar 1 $tableName table $afterName after $edgesName edges

    set parent($start) {}
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        lassign $node from q
        foreach vector $after($from) {
            set target [list $vector $table($vector,$q)]
            if {[info exists parent($target)]} continue
            set parent($target) [list $node $vector]
            if {[llength $edges($target)]} {
                set path {}
                while {$target ne $start} {
                    lassign $parent($target) target vector
                    set path [linsert $path 0 $vector]
                }
                return $path
            }
            lappend queue $target
        }
    }
    fail "no open edge can be reached from $start"
}

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# Writes walk.mem and walk_tb.v into the folder and returns the testbench.
# A missing or short walk.mem leaves the memory at x, which the model would
# match, so the file ends in a row of ones and the testbench stops without
# a summary when that row is not there.
proc ::walk::bench {cell steps folder} {
    variable shown

    set ports [ports $cell]
    set width [llength $ports]
    set count [llength $steps]
    file mkdir $folder

    set rows [lmap step $steps {
        lassign $step vector q
        string cat $vector _ $q
    }]
    lappend rows [string repeat 1 $width]_1
    set memory [file join $folder walk.mem]
    set channel [open $memory w]
    puts $channel [join $rows \n]
    close $channel

    set drivers [lmap port $ports {string cat drive_ $port}]
    set pins [lmap port $ports {format ".%s(drive_%s)" $port $port}]
    set text [string map [list \
            @CELL@   [dict get $cell name] \
            @PINS@   [join $pins ", "] \
            @DRIVE@  [join $drivers ", "] \
            @WIDTH@  $width \
            @COUNT@  $count \
            @MEMORY@ $memory \
            @SHOWN@  $shown] {// ============================================================================
// walk_tb.v   Vector walk of @CELL@
// ============================================================================

`timescale 1ns/1ps

module walk_tb;

  localparam WIDTH = @WIDTH@;
  localparam COUNT = @COUNT@;

  reg              @DRIVE@;
  reg              wanted;
  reg  [WIDTH:0]   walk [0:COUNT];
  wire             q;
  integer          step;
  integer          mismatches = 0;

  @CELL@ dut (@PINS@, .q(q));

  initial begin
    $readmemb("@MEMORY@", walk);
    if (walk[COUNT] !== {(WIDTH + 1){1'b1}}) begin
      $display("walk_tb: walk file incomplete");
      $finish;
    end

    for (step = 0; step < COUNT; step = step + 1) begin
      {@DRIVE@, wanted} = walk[step];
      #1;
      if (q !== wanted) begin
        mismatches = mismatches + 1;
        if (mismatches <= @SHOWN@)
          $display("FAIL step %0d: %b gives q %b, expected %b",
                   step, {@DRIVE@}, q, wanted);
      end
    end

    $display("walk_tb: %0d steps, %0d mismatches", step, mismatches);
    $finish;
  end

endmodule
}]
    set testbench [file join $folder walk_tb.v]
    set channel [open $testbench w]
    puts -nonewline $channel $text
    close $channel
    return $testbench
}

# Compiles and runs the testbench with a model and returns what vvp printed
proc ::walk::simulate {testbench model} {
    set program [file rootname $testbench].vvp
    if {[catch {exec iverilog -g2012 -o $program $testbench $model 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $program 2>@1} said]} {
        fail "vvp: $said"
    }
    return $said
}

# Mismatch count from the vvp output of a walk of the given length. Any line
# that is not a FAIL, the summary or the $finish notice is an error.
proc ::walk::verdict {said count} {
    variable shown

    set summaries {}
    set failures 0
    foreach line [split [string trim $said] \n] {
        if {[regexp {^walk_tb: (\d+) steps, (\d+) mismatches$} $line -> steps mismatches]} {
            lappend summaries [list $steps $mismatches]
        } elseif {[regexp {^FAIL step \d+: [01xz]+ gives q [01xz], expected [01x]$} $line]} {
            incr failures
        } elseif {![regexp {^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$} $line]} {
            fail "unparsed line \"$line\""
        }
    }

    if {[llength $summaries] != 1} {
        fail "[llength $summaries] summary lines, not 1"
    }
    lassign [lindex $summaries 0] steps mismatches
    if {$steps != $count} {
        fail "$steps steps run, walk has $count"
    }
    if {$failures != min($mismatches, $shown)} {
        fail "$failures FAIL lines for $mismatches mismatches"
    }
    return $mismatches
}

# Mismatches of a model against the walk of its cell
proc ::walk::check {cell model folder {values {0 1 x}} {changes any}} {
    set steps [walk $cell $values $changes]
    set testbench [bench $cell $steps $folder]
    verdict [simulate $testbench $model] [llength $steps]
}
