* two small cells in the kit's CDL form

.SUBCKT tiny_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
.ENDS

.SUBCKT tiny_nand Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=2 w=0.64u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=2 w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
.ENDS

.SUBCKT tiny_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
