* brk_c2r_x1, written by the Brenk generator from its recipe
.SUBCKT brk_c2r_x1 a b rn q VDD VSS
*.PININFO a:I b:I rn:I q:O VDD:B VSS:B
MNr r rn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNbq nbq b r VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqb x q nbq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNqa naq q x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNaq r a naq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNab nab a r VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MNba x b nab VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPr VDD rn x VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPbq pbq b VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqb x q pbq VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPqa paq q x VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPaq VDD a paq VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPab pab a VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPba x b pab VDD sg13_lv_pmos w=0.36u l=0.13u ng=1
MPo VDD x q VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo VSS x q VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MPo2 q x VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNo2 q x VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
.ENDS
