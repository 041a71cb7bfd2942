* bs_tap schematic: the ties join NWell to VDD and the substrate to VSS
.SUBCKT bs_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
