# ============================================================================
# pkgIndex.tcl   Package index for Brenk
# ============================================================================

package ifneeded brenk 0.1 [list source [file join $dir brenk.tcl]]
