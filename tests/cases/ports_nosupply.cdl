* ============================================================================
* ports_nosupply.cdl   brk_c2_x1 without VSS on its .SUBCKT line
* ============================================================================
.SUBCKT brk_c2_x1 a b q VDD
*.PININFO a:I b:I q:O VDD:B VSS:B
MPia a_n a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNia a_n a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPib b_n b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNib b_n b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPn1 nand a_n b_n VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNn1 nand b a_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPn2 nand a a_n VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNn2 nand b_n b_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNr1 nor a_n b_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPr1 nor b a_n VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNr2 nor a a_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPr2 nor b_n b_n VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPm1 x sn nor VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNm1 x qi nor VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPm2 x qi nand VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNm2 x sn nand VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPs sn qi VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNs sn qi VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPf qi x VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNf qi x VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
