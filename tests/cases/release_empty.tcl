# No cell yet
# brenk::celem -inputs {a b} -name brk_c2_x1

