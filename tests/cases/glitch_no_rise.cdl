* glitch_no_rise.cdl   brk_c2_x1 whose x pull-down never reaches VSS
.SUBCKT brk_c2_x1 a b q VDD VSS
*.PININFO a:I b:I q:O VDD:B VSS:B
MNab x a nab VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNba nab b cut VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNq x q nq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqa nq a cut VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqb nq b cut VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPab x a pab VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPba pab b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPq x q pq VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqa pq a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqb pq b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
