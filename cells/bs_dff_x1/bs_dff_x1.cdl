* bs_dff_x1 schematic: Q takes D at the rising edge of CLK
.SUBCKT bs_dff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock buffer
MNCN CN CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPCN CN CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNCP CP CN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPCP CP CN VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* master, transparent while CLK = 0; MX is the critical node
MNT MX CN D VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MPT MX CP D VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNF MF MX VSS VSS sg13_lv_nmos m=1 w=0.705u l=0.13u ng=1
MPF MF MX VDD VDD sg13_lv_pmos m=1 w=0.925u l=0.13u ng=1
MNB1 MX CP MNY VSS sg13_lv_nmos m=1 w=0.705u l=0.13u ng=1
MNB2 MNY MF VSS VSS sg13_lv_nmos m=1 w=0.705u l=0.13u ng=1
MPB1 MX CN MPX VDD sg13_lv_pmos m=1 w=0.925u l=0.13u ng=1
MPB2 MPX MF VDD VDD sg13_lv_pmos m=1 w=0.925u l=0.13u ng=1
* slave, transparent while CLK = 1
MNS SX CP MF VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MPS SX CN MF VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNSF SF SX VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MPSF SF SX VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNSB1 SX CN SNY VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MNSB2 SNY SF VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MPSB1 SX CP SPX VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPSB2 SPX SF VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output
MNO Q SX VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO Q SX VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
