* bs_dff_x1 port order and slave nets for the tau bench's deck tests; three devices only
.subckt bs_dff_x1 CLK D Q VDD VSS
X0 mf mx VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 sf sx VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X2 Q sx VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
