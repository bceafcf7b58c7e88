* pl_m2_w200_s210_l1000: lines A and B, 20 symmetric pi sections each
* written by fimra/extract.py (write_ladder) from the Magic extraction of pl_m2_w200_s210_l1000 with the calibrated tech; kept because its charge reference run ended a rounding step short of its measures
.subckt pl_m2_w200_s210_l1000 A A_far B sub
RA1 A A_1 2.391304348e+01
RA2 A_1 A_2 2.391304348e+01
RA3 A_2 A_3 2.391304348e+01
RA4 A_3 A_4 2.391304348e+01
RA5 A_4 A_5 2.391304348e+01
RA6 A_5 A_6 2.391304348e+01
RA7 A_6 A_7 2.391304348e+01
RA8 A_7 A_8 2.391304348e+01
RA9 A_8 A_9 2.391304348e+01
RA10 A_9 A_10 2.391304348e+01
RA11 A_10 A_11 2.391304348e+01
RA12 A_11 A_12 2.391304348e+01
RA13 A_12 A_13 2.391304348e+01
RA14 A_13 A_14 2.391304348e+01
RA15 A_14 A_15 2.391304348e+01
RA16 A_15 A_16 2.391304348e+01
RA17 A_16 A_17 2.391304348e+01
RA18 A_17 A_18 2.391304348e+01
RA19 A_18 A_19 2.391304348e+01
RA20 A_19 A_far 2.391304348e+01
RB1 B B_1 2.391304348e+01
RB2 B_1 B_2 2.391304348e+01
RB3 B_2 B_3 2.391304348e+01
RB4 B_3 B_4 2.391304348e+01
RB5 B_4 B_5 2.391304348e+01
RB6 B_5 B_6 2.391304348e+01
RB7 B_6 B_7 2.391304348e+01
RB8 B_7 B_8 2.391304348e+01
RB9 B_8 B_9 2.391304348e+01
RB10 B_9 B_10 2.391304348e+01
RB11 B_10 B_11 2.391304348e+01
RB12 B_11 B_12 2.391304348e+01
RB13 B_12 B_13 2.391304348e+01
RB14 B_13 B_14 2.391304348e+01
RB15 B_14 B_15 2.391304348e+01
RB16 B_15 B_16 2.391304348e+01
RB17 B_16 B_17 2.391304348e+01
RB18 B_17 B_18 2.391304348e+01
RB19 B_18 B_19 2.391304348e+01
RB20 B_19 B_far 2.391304348e+01
CA0 A sub 1.003402500e-15
CA1 A_1 sub 2.006805000e-15
CA2 A_2 sub 2.006805000e-15
CA3 A_3 sub 2.006805000e-15
CA4 A_4 sub 2.006805000e-15
CA5 A_5 sub 2.006805000e-15
CA6 A_6 sub 2.006805000e-15
CA7 A_7 sub 2.006805000e-15
CA8 A_8 sub 2.006805000e-15
CA9 A_9 sub 2.006805000e-15
CA10 A_10 sub 2.006805000e-15
CA11 A_11 sub 2.006805000e-15
CA12 A_12 sub 2.006805000e-15
CA13 A_13 sub 2.006805000e-15
CA14 A_14 sub 2.006805000e-15
CA15 A_15 sub 2.006805000e-15
CA16 A_16 sub 2.006805000e-15
CA17 A_17 sub 2.006805000e-15
CA18 A_18 sub 2.006805000e-15
CA19 A_19 sub 2.006805000e-15
CA20 A_far sub 1.003402500e-15
CB0 B sub 1.003402500e-15
CB1 B_1 sub 2.006805000e-15
CB2 B_2 sub 2.006805000e-15
CB3 B_3 sub 2.006805000e-15
CB4 B_4 sub 2.006805000e-15
CB5 B_5 sub 2.006805000e-15
CB6 B_6 sub 2.006805000e-15
CB7 B_7 sub 2.006805000e-15
CB8 B_8 sub 2.006805000e-15
CB9 B_9 sub 2.006805000e-15
CB10 B_10 sub 2.006805000e-15
CB11 B_11 sub 2.006805000e-15
CB12 B_12 sub 2.006805000e-15
CB13 B_13 sub 2.006805000e-15
CB14 B_14 sub 2.006805000e-15
CB15 B_15 sub 2.006805000e-15
CB16 B_16 sub 2.006805000e-15
CB17 B_17 sub 2.006805000e-15
CB18 B_18 sub 2.006805000e-15
CB19 B_19 sub 2.006805000e-15
CB20 B_far sub 1.003402500e-15
CAB0 A B 3.031750000e-15
CAB1 A_1 B_1 6.063500000e-15
CAB2 A_2 B_2 6.063500000e-15
CAB3 A_3 B_3 6.063500000e-15
CAB4 A_4 B_4 6.063500000e-15
CAB5 A_5 B_5 6.063500000e-15
CAB6 A_6 B_6 6.063500000e-15
CAB7 A_7 B_7 6.063500000e-15
CAB8 A_8 B_8 6.063500000e-15
CAB9 A_9 B_9 6.063500000e-15
CAB10 A_10 B_10 6.063500000e-15
CAB11 A_11 B_11 6.063500000e-15
CAB12 A_12 B_12 6.063500000e-15
CAB13 A_13 B_13 6.063500000e-15
CAB14 A_14 B_14 6.063500000e-15
CAB15 A_15 B_15 6.063500000e-15
CAB16 A_16 B_16 6.063500000e-15
CAB17 A_17 B_17 6.063500000e-15
CAB18 A_18 B_18 6.063500000e-15
CAB19 A_19 B_19 6.063500000e-15
CAB20 A_far B_far 3.031750000e-15
.ends
