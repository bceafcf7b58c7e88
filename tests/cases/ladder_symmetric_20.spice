* lines: lines A and B, 20 symmetric pi sections each
.subckt lines A A_far B sub
RA1 A A_1 2.200000000e+00
RA2 A_1 A_2 2.200000000e+00
RA3 A_2 A_3 2.200000000e+00
RA4 A_3 A_4 2.200000000e+00
RA5 A_4 A_5 2.200000000e+00
RA6 A_5 A_6 2.200000000e+00
RA7 A_6 A_7 2.200000000e+00
RA8 A_7 A_8 2.200000000e+00
RA9 A_8 A_9 2.200000000e+00
RA10 A_9 A_10 2.200000000e+00
RA11 A_10 A_11 2.200000000e+00
RA12 A_11 A_12 2.200000000e+00
RA13 A_12 A_13 2.200000000e+00
RA14 A_13 A_14 2.200000000e+00
RA15 A_14 A_15 2.200000000e+00
RA16 A_15 A_16 2.200000000e+00
RA17 A_16 A_17 2.200000000e+00
RA18 A_17 A_18 2.200000000e+00
RA19 A_18 A_19 2.200000000e+00
RA20 A_19 A_far 2.200000000e+00
RB1 B B_1 2.200000000e+00
RB2 B_1 B_2 2.200000000e+00
RB3 B_2 B_3 2.200000000e+00
RB4 B_3 B_4 2.200000000e+00
RB5 B_4 B_5 2.200000000e+00
RB6 B_5 B_6 2.200000000e+00
RB7 B_6 B_7 2.200000000e+00
RB8 B_7 B_8 2.200000000e+00
RB9 B_8 B_9 2.200000000e+00
RB10 B_9 B_10 2.200000000e+00
RB11 B_10 B_11 2.200000000e+00
RB12 B_11 B_12 2.200000000e+00
RB13 B_12 B_13 2.200000000e+00
RB14 B_13 B_14 2.200000000e+00
RB15 B_14 B_15 2.200000000e+00
RB16 B_15 B_16 2.200000000e+00
RB17 B_16 B_17 2.200000000e+00
RB18 B_17 B_18 2.200000000e+00
RB19 B_18 B_19 2.200000000e+00
RB20 B_19 B_far 2.200000000e+00
CA0 A sub 1.006535000e-16
CA1 A_1 sub 2.013070000e-16
CA2 A_2 sub 2.013070000e-16
CA3 A_3 sub 2.013070000e-16
CA4 A_4 sub 2.013070000e-16
CA5 A_5 sub 2.013070000e-16
CA6 A_6 sub 2.013070000e-16
CA7 A_7 sub 2.013070000e-16
CA8 A_8 sub 2.013070000e-16
CA9 A_9 sub 2.013070000e-16
CA10 A_10 sub 2.013070000e-16
CA11 A_11 sub 2.013070000e-16
CA12 A_12 sub 2.013070000e-16
CA13 A_13 sub 2.013070000e-16
CA14 A_14 sub 2.013070000e-16
CA15 A_15 sub 2.013070000e-16
CA16 A_16 sub 2.013070000e-16
CA17 A_17 sub 2.013070000e-16
CA18 A_18 sub 2.013070000e-16
CA19 A_19 sub 2.013070000e-16
CA20 A_far sub 1.006535000e-16
CB0 B sub 1.006535000e-16
CB1 B_1 sub 2.013070000e-16
CB2 B_2 sub 2.013070000e-16
CB3 B_3 sub 2.013070000e-16
CB4 B_4 sub 2.013070000e-16
CB5 B_5 sub 2.013070000e-16
CB6 B_6 sub 2.013070000e-16
CB7 B_7 sub 2.013070000e-16
CB8 B_8 sub 2.013070000e-16
CB9 B_9 sub 2.013070000e-16
CB10 B_10 sub 2.013070000e-16
CB11 B_11 sub 2.013070000e-16
CB12 B_12 sub 2.013070000e-16
CB13 B_13 sub 2.013070000e-16
CB14 B_14 sub 2.013070000e-16
CB15 B_15 sub 2.013070000e-16
CB16 B_16 sub 2.013070000e-16
CB17 B_17 sub 2.013070000e-16
CB18 B_18 sub 2.013070000e-16
CB19 B_19 sub 2.013070000e-16
CB20 B_far sub 1.006535000e-16
CAB0 A B 5.691800000e-16
CAB1 A_1 B_1 1.138360000e-15
CAB2 A_2 B_2 1.138360000e-15
CAB3 A_3 B_3 1.138360000e-15
CAB4 A_4 B_4 1.138360000e-15
CAB5 A_5 B_5 1.138360000e-15
CAB6 A_6 B_6 1.138360000e-15
CAB7 A_7 B_7 1.138360000e-15
CAB8 A_8 B_8 1.138360000e-15
CAB9 A_9 B_9 1.138360000e-15
CAB10 A_10 B_10 1.138360000e-15
CAB11 A_11 B_11 1.138360000e-15
CAB12 A_12 B_12 1.138360000e-15
CAB13 A_13 B_13 1.138360000e-15
CAB14 A_14 B_14 1.138360000e-15
CAB15 A_15 B_15 1.138360000e-15
CAB16 A_16 B_16 1.138360000e-15
CAB17 A_17 B_17 1.138360000e-15
CAB18 A_18 B_18 1.138360000e-15
CAB19 A_19 B_19 1.138360000e-15
CAB20 A_far B_far 5.691800000e-16
.ends
