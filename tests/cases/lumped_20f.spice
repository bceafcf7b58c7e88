* a 20 fF capacitor in the port order of an RC netlist
.subckt lumped_20f A A_far B sub
R1 A A_far 1
C1 A_far sub 20f
R2 B sub 1
.ends
