# Same name in other case, lines 2 and 4
brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
brenk::mutex -name brk_mutex2_x1
brenk::celem -inputs {a b} -style dpl -drive 2 -name BRK_C2_X1
