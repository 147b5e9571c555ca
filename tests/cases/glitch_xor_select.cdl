* glitch_xor_select.cdl   brk_c2_x1 with its select taken from a XOR b
* The data inverter of a switches high and the select inverters switch low.
* At the 2507 ps ramp a falling a therefore reaches x well before the
* select moves, and q flips. At the 18.6 ps ramp the two extra data
* inverters let the select move first.
.SUBCKT brk_c2_x1 a b q VDD VSS
*.PININFO a:I b:I q:O VDD:B VSS:B
MPd1 d1 a VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
MNd1 d1 a VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
MPd2 d2 d1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNd2 d2 d1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPd3 a_nd d2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNd3 a_nd d2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPsa a_ns a VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
MNsa a_ns a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
MPsb b_ns b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
MNsb b_ns b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
MNx1 s b_ns a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPx1 s b a VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNx2 s b a_ns VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPx2 s b_ns a_ns VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPs sn s VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNs sn s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNm1 x sn a_nd VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPm1 x s a_nd VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNm2 x s qn VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPm2 x sn qn VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPf qn q VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MNf qn q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
