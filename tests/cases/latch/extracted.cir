* bs_latch_x1 input stage, written by hand in the form of the kit's KLayout LVS deck

.SUBCKT bs_latch_x1 VSS Q D G VDD
M$1 VSS D \$3 \$1 sg13_lv_nmos L=0.13u W=0.64u AS=0.2176p AD=0.1696p PS=1.96u
+ PD=1.17u rfmode=0
M$2 \$3 G \$5 \$1 sg13_lv_nmos L=0.13u W=0.64u AS=0.1696p AD=0.3136p PS=1.17u PD=2.26u
M$8 VDD D \$3 \$13 sg13_lv_pmos L=0.13u W=0.84u AS=0.2856p AD=0.2226p
+ PS=2.36u PD=1.37u rfmode=0
.ENDS bs_latch_x1
