* spef_ladder: lines A and B, two sections each, every element of line A unequal
.subckt spef_ladder A A_far B sub
RA1 A A_1 150
RA2 A_1 A_far 250
RB1 B B_1 150
RB2 B_1 B_far 250
CA0 A sub 0.5f
CA1 A_1 sub 1.25f
CA2 A_far sub 0.75f
CB0 B sub 0.5f
CB1 B_1 sub 1.25f
CB2 B_far sub 0.75f
CAB0 A B 0.3f
CAB1 A_1 B_1 0.9f
CAB2 A_far B_far 0.4f
.ends
