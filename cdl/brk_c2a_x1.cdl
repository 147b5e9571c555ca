* brk_c2a_x1, written by the Brenk generator from its recipe
.SUBCKT brk_c2a_x1 a b q VDD VSS
*.PININFO a:I b:I q:O VDD:B VSS:B
MNa pd a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNq x q pd VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNb pd b x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPa x a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPq pu q VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPb x b pu VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MPo2 q x VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo2 q x VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
.ENDS
