* mutex_no_filter.cdl   brk_mutex2_x1 with skewed inverters for the filter
* Deliberate test case: each filter becomes an inverter from VDD with a
* strong PMOS, whose threshold lies above the latch's metastable level, so
* both grants rise while the latch is metastable.
.SUBCKT brk_mutex2_x1 r1 r2 g1 g2 VDD VSS
*.PININFO r1:I r2:I g1:O g2:O VDD:B VSS:B
MPr1 VDD r1 n1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPx1 n1 n2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MNr1 n1 r1 s1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNx1 s1 n2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPr2 n2 r2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPx2 VDD n1 n2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MNr2 n2 r2 s2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNx2 s2 n1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPf1 f1 n1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
MNf1 f1 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPf2 f2 n2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
MNf2 f2 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPh1 VDD f1 h1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MNh1 VSS f1 h1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPh2 h2 f2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MNh2 h2 f2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPg1_1 g1 h1 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg1_1 g1 h1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg1_2 VDD h1 g1 VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg1_2 VSS h1 g1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg1_3 g1 h1 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg1_3 g1 h1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg1_4 VDD h1 g1 VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg1_4 VSS h1 g1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg2_1 g2 h2 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg2_1 g2 h2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg2_2 VDD h2 g2 VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg2_2 VSS h2 g2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg2_3 g2 h2 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg2_3 g2 h2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPg2_4 VDD h2 g2 VDD sg13_lv_pmos w=1.22u l=0.13u ng=1
MNg2_4 VSS h2 g2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
