# ============================================================================
# ports.tcl   Port lists of the Verilog and CDL views
# ============================================================================

namespace eval ::brenk::ports {
    variable supplies {VDD VSS}
}

proc ::brenk::ports::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]
            || [catch {open $path r} channel]} {
        error "$what $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Names must be plain identifiers and given once
proc ::brenk::ports::names {words where} {
    set seen {}
    foreach word $words {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            error "$where has \"$word\", which is no port name"
        }
        if {$word in $seen} {
            error "$where names $word twice"
        }
        lappend seen $word
    }
    if {![llength $seen]} {
        error "$where has no ports"
    }
    return $seen
}

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

# Ports of the module header, in order. The header can span lines and hold
# comments. Only the plain list form is read.
proc ::brenk::ports::verilog {path cell} {
    set text [read_text $path "Verilog file"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text

    set starts [regexp -all -inline -indices "\\mmodule\\s+$cell\\M" $text]
    if {![llength $starts]} {
        error "Verilog file $path has no module header for $cell"
    }
    if {[llength $starts] > 1} {
        error "Verilog file $path has [llength $starts] modules $cell"
    }

    set from [lindex $starts 0 0]
    if {![regexp "^module\\s+$cell\\s*\\((\[^()\]*)\\)\\s*;" \
              [string range $text $from end] -> list]} {
        error "Verilog file $path: the module header of $cell cannot be read"
    }
    set words [lmap word [split $list ","] {string trim $word}]
    names $words "the module header of $cell in $path"
}

# ----------------------------------------------------------------------------
# CDL
# ----------------------------------------------------------------------------

# Ports of the .SUBCKT line, in order, with its + continuation lines
proc ::brenk::ports::cdl {path cell} {
    set text [read_text $path "CDL file"]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [lindex $words 1] eq $cell} {
            lappend found [lrange $words 2 end]
        }
    }
    if {![llength $found]} {
        error "CDL file $path has no .SUBCKT line for $cell"
    }
    if {[llength $found] > 1} {
        error "CDL file $path has [llength $found] .SUBCKT lines for $cell"
    }
    names [lindex $found 0] "the .SUBCKT line of $cell in $path"
}

# Signal ports of the .SUBCKT line, in order. Both supplies must be there.
proc ::brenk::ports::cdl_signals {path cell} {
    variable supplies
    set ports [cdl $path $cell]
    foreach supply $supplies {
        if {$supply ni $ports} {
            error "the .SUBCKT line of $cell in $path has no $supply"
        }
    }
    lmap port $ports {
        expr {$port in $supplies ? [continue] : $port}
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The common port list, or an error that shows both
proc ::brenk::ports::match {cell verilogPath cdlPath} {
    set header [verilog $verilogPath $cell]
    set subcircuit [cdl_signals $cdlPath $cell]
    if {$header ne $subcircuit} {
        error "$cell: the Verilog header has ($header) and the .SUBCKT line\
            without VDD and VSS has ($subcircuit)"
    }
    return $header
}
