# ============================================================================
# counted.tcl   Runs a test file in Magic under a command limit
# ============================================================================

# Magic's own interpreter cannot carry a limit, so the test file runs in a
# child interpreter that reaches Magic through aliases. The child counts
# every Tcl command it runs. A loop with an empty body runs none and would
# not be stopped.
proc brenk_counted {path limit} {
    set child [interp create]
    foreach command [concat [info commands ::magic::*] [info commands ::sg13g2::*]] {
        interp alias $child $command {} [string trimleft $command :]
    }

    # Magic finds a command by the name it is called with, so the target
    # has no leading colons. A global name is Magic's where magic::NAME
    # exists. Of the Tcl names that Magic took over (load, flush, array),
    # only load is Magic's in the child: an aliased array or flush would
    # act on the variables and channels of Magic's own interpreter.
    foreach command [info commands ::magic::*] {
        set name [namespace tail $command]
        if {[info commands ::$name] eq ""} continue
        if {[interp eval $child [list info commands ::$name]] eq ""
                || $name eq "load"} {
            interp alias $child ::$name {} $name
        }
    }

    interp limit $child commands -value $limit
    set code [catch {interp eval $child [list source $path]} message]
    if {$code && $message eq "command count limit exceeded"} {
        puts stderr "magic.sh: $path stopped after $limit commands"
        exit 124
    }
    if {$code} {
        puts stderr "magic.sh: $path: $message"
    }
    exit 3
}
