# Line 2 ends in a backslash at the end of the file
brenk::celem -inputs {a b} -name brk_c2_x1 \