# ============================================================================
# table.tcl   Corners and Liberty index grid of the kit
# ============================================================================

namespace eval ::brenk::table {
    # Corners, one row each under the column names
    variable columns {name            short process vdd  temp mos    hbt}
    variable corners {
                      typ_1p20V_25C   typ   tt      1.2  25   mos_tt hbt_typ
                      slow_1p08V_125C slow  ss      1.08 125  mos_ss hbt_wcs
    }

    # Liberty indices, ns and pF as in the kit's sg13g2_stdcell tables: 7 by
    # 7 delay and power tables, 4 by 4 constraint tables
    variable slews      {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads      {0.001  0.0234 0.039 0.0648 0.108  0.18  0.3}
    variable constraint {0.0186 0.51636 1.263 2.5074}
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

proc ::brenk::table::rows {} {
    variable columns
    variable corners
    set width [llength $columns]
    if {[llength $corners] % $width} {
        error "corner table does not hold whole rows of $width"
    }
    set rows {}
    for {set at 0} {$at < [llength $corners]} {incr at $width} {
        set row {}
        foreach column $columns value [lrange $corners $at [expr {$at + $width - 1}]] {
            lappend row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# Full names in table order, or the short names with -short
proc ::brenk::table::names {{form -full}} {
    switch -- $form {
        -full   {set key name}
        -short  {set key short}
        default {error "bad form \"$form\": must be -full or -short"}
    }
    return [lmap row [rows] {dict get $row $key}]
}

# The corner's dict, looked up by its full or its short name
proc ::brenk::table::corner {name} {
    set known {}
    foreach row [rows] {
        if {$name eq [dict get $row name] || $name eq [dict get $row short]} {
            return $row
        }
        lappend known "[dict get $row name] or [dict get $row short]"
    }
    error "unknown corner $name (known: [join $known {, }])"
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

proc ::brenk::table::slews {} {
    variable slews
    return $slews
}

proc ::brenk::table::loads {} {
    variable loads
    return $loads
}

proc ::brenk::table::constraint {} {
    variable constraint
    return $constraint
}
