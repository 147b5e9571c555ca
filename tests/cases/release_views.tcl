# Command of the package that builds no cell, on line 3
brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
brenk::views brk_c2_x1 -corners typ
