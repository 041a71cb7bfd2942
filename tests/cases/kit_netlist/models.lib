* stand-ins for the kit's two low-voltage MOSFET subcircuits, parameters only
.subckt sg13_lv_nmos d g s b
+ w=1u l=1u ng=1 m=1 as=0 ad=0
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0
.ends
