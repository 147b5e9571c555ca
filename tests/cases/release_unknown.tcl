# Tcl command on line 3
brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
set drive 2
brenk::celem -inputs {a b} -style dpl -drive $drive -name brk_c2_x2
