# ============================================================================
# helpers.tcl   Procedures shared by the characterisation tests
# ============================================================================

# Every line for which the pattern matches, replaced or dropped
proc with_line {text pattern {replacement ""}} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match $pattern $line]} {
            if {$replacement eq ""} continue
            set line $replacement
        }
        lappend lines $line
    }
    join $lines "\n"
}
