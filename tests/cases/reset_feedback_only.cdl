* reset_feedback_only.cdl   brk_c2r_x1 whose rn only opens the feedback
.SUBCKT brk_c2r_x1 a b rn q VDD VSS
*.PININFO a:I b:I rn:I q:O VDD:B VSS:B
MNab x a nab VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNba nab b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNr x rn nr VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNq nr q nq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqa nq a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqb nq b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPab x a pab VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPba pab b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPq x q pq VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqa pq a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqb pq b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPr x rn VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
