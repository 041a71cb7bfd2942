* bs_latch_x1 schematic: transparent while G = 1
.SUBCKT bs_latch_x1 D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MNI DB D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPI DB D VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNC GB G VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPC GB G VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNT SN G DB VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPT SN GB DB VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNF FB SN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPF FB SN VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNB1 SN GB NY VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB2 NY FB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPB1 SN G PX VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPB2 PX FB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNO Q SN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO Q SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
