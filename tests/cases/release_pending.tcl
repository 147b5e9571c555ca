# Built cells of the generator cases
brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
brenk::mutex -name brk_mutex2_x1
