# ============================================================================
# brenk.tcl   Loads the Brenk package into Magic
# ============================================================================

lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require brenk
namespace import ::brenk::celem ::brenk::mutex ::brenk::hsctl ::brenk::views
