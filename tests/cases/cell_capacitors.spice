* made-up cell of capacitors only, with its output held at ground through a resistor
.subckt made_caps Y A VDD VSS
C0 A VSS 5f
C1 A Y 1f
R0 Y VSS 1
.ends
