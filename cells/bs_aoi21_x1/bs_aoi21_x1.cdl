* bs_aoi21_x1 schematic: Y = !((A1 & A2) | B1)
.SUBCKT bs_aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y A1 net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 net1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 net2 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
