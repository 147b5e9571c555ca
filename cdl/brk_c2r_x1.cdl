* brk_c2r_x1, written by the Brenk generator from its recipe
.SUBCKT brk_c2r_x1 a b rn q VDD VSS
*.PININFO a:I b:I rn:I q:O VDD:B VSS:B
MNbq nbq b x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqb r q nbq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqa naq q r VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNaq x a naq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNab nab a x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNba r b nab VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNr VSS rn r VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPbq pbq b x VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPqb VDD q pbq VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPqa paq q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPaq x a paq VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPab pab a x VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPba VDD b pab VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPr x rn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MPo q x VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo q x VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MPo2 q x VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo2 q x VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
.ENDS
