* C-only reference of combs A and B, 10 um fingers, in the form ext2spice writes
.subckt comb A B
C0 A B 10.8787f
C1 A w_0_0# 0.90988f
C2 B w_0_0# 0.90988f
.ends
