* C-only reference of lines A and B, 100 um, in the form ext2spice writes
.subckt lines A B
C0 A B 22.7672f
C1 A w_0_0# 4.02614f
C2 B w_0_0# 4.02614f
.ends
