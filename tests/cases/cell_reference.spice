* made-up cell netlist: made_inv as one two-finger device a type
.subckt made_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
.ends

.subckt made_other Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n
.ends
