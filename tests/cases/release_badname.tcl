# Cell name with a space on line 2
brenk::celem -inputs {a b} -name {brk c2_x1}
