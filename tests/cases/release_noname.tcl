# Call without -name on line 3
brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
brenk::mutex -drive 1
