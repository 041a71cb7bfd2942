* bs_buf_x4 schematic: X = A through a two-finger PMOS input inverter and a four-finger output stage
.SUBCKT bs_buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MNI n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPI n1 A VDD VDD sg13_lv_pmos m=1 w=1.64u l=0.13u ng=2
MNO X n1 VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MPO X n1 VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
.ENDS
