* glitch_xor_select.cdl   brk_c2_x1 with its select taken from a XOR b
.SUBCKT brk_c2_x1 a b q VDD VSS
*.PININFO a:I b:I q:O VDD:B VSS:B
MPia a_n a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNia a_n a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPib b_n b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNib b_n b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNx1 s b_n a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPx1 s b a VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNx2 s b a_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPx2 s b_n a_n VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPs sn s VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNs sn s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNm1 y sn a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPm1 y s a VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNm2 y s q VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPm2 y sn q VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPf x y VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNf x y VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
