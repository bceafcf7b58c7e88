* cb_m2_w200_s210_l10: combs A and B, 5 fingers each of 10 symmetric pi sections
.subckt cb_m2_w200_s210_l10 A A_far B sub
RAS1 A A_s1 3.899862564e-01
RAS2 A_s1 A_s2 3.899862564e-01
RAS3 A_s2 A_s3 3.899862564e-01
RAS4 A_s3 A_s4 3.899862564e-01
RAF0_1 A A_f0_1 4.803489256e-01
RAF0_2 A_f0_1 A_f0_2 4.803489256e-01
RAF0_3 A_f0_2 A_f0_3 4.803489256e-01
RAF0_4 A_f0_3 A_f0_4 4.803489256e-01
RAF0_5 A_f0_4 A_f0_5 4.803489256e-01
RAF0_6 A_f0_5 A_f0_6 4.803489256e-01
RAF0_7 A_f0_6 A_f0_7 4.803489256e-01
RAF0_8 A_f0_7 A_f0_8 4.803489256e-01
RAF0_9 A_f0_8 A_f0_9 4.803489256e-01
RAF0_10 A_f0_9 A_f0_10 4.803489256e-01
RAF1_1 A_s1 A_f1_1 4.803489256e-01
RAF1_2 A_f1_1 A_f1_2 4.803489256e-01
RAF1_3 A_f1_2 A_f1_3 4.803489256e-01
RAF1_4 A_f1_3 A_f1_4 4.803489256e-01
RAF1_5 A_f1_4 A_f1_5 4.803489256e-01
RAF1_6 A_f1_5 A_f1_6 4.803489256e-01
RAF1_7 A_f1_6 A_f1_7 4.803489256e-01
RAF1_8 A_f1_7 A_f1_8 4.803489256e-01
RAF1_9 A_f1_8 A_f1_9 4.803489256e-01
RAF1_10 A_f1_9 A_f1_10 4.803489256e-01
RAF2_1 A_s2 A_f2_1 4.803489256e-01
RAF2_2 A_f2_1 A_f2_2 4.803489256e-01
RAF2_3 A_f2_2 A_f2_3 4.803489256e-01
RAF2_4 A_f2_3 A_f2_4 4.803489256e-01
RAF2_5 A_f2_4 A_f2_5 4.803489256e-01
RAF2_6 A_f2_5 A_f2_6 4.803489256e-01
RAF2_7 A_f2_6 A_f2_7 4.803489256e-01
RAF2_8 A_f2_7 A_f2_8 4.803489256e-01
RAF2_9 A_f2_8 A_f2_9 4.803489256e-01
RAF2_10 A_f2_9 A_f2_10 4.803489256e-01
RAF3_1 A_s3 A_f3_1 4.803489256e-01
RAF3_2 A_f3_1 A_f3_2 4.803489256e-01
RAF3_3 A_f3_2 A_f3_3 4.803489256e-01
RAF3_4 A_f3_3 A_f3_4 4.803489256e-01
RAF3_5 A_f3_4 A_f3_5 4.803489256e-01
RAF3_6 A_f3_5 A_f3_6 4.803489256e-01
RAF3_7 A_f3_6 A_f3_7 4.803489256e-01
RAF3_8 A_f3_7 A_f3_8 4.803489256e-01
RAF3_9 A_f3_8 A_f3_9 4.803489256e-01
RAF3_10 A_f3_9 A_f3_10 4.803489256e-01
RAF4_1 A_s4 A_f4_1 4.803489256e-01
RAF4_2 A_f4_1 A_f4_2 4.803489256e-01
RAF4_3 A_f4_2 A_f4_3 4.803489256e-01
RAF4_4 A_f4_3 A_f4_4 4.803489256e-01
RAF4_5 A_f4_4 A_f4_5 4.803489256e-01
RAF4_6 A_f4_5 A_f4_6 4.803489256e-01
RAF4_7 A_f4_6 A_f4_7 4.803489256e-01
RAF4_8 A_f4_7 A_f4_8 4.803489256e-01
RAF4_9 A_f4_8 A_f4_9 4.803489256e-01
RAF4_10 A_f4_9 A_far 4.803489256e-01
RBS1 B B_s1 3.899862564e-01
RBS2 B_s1 B_s2 3.899862564e-01
RBS3 B_s2 B_s3 3.899862564e-01
RBS4 B_s3 B_s4 3.899862564e-01
RBF0_1 B B_f0_1 4.803489256e-01
RBF0_2 B_f0_1 B_f0_2 4.803489256e-01
RBF0_3 B_f0_2 B_f0_3 4.803489256e-01
RBF0_4 B_f0_3 B_f0_4 4.803489256e-01
RBF0_5 B_f0_4 B_f0_5 4.803489256e-01
RBF0_6 B_f0_5 B_f0_6 4.803489256e-01
RBF0_7 B_f0_6 B_f0_7 4.803489256e-01
RBF0_8 B_f0_7 B_f0_8 4.803489256e-01
RBF0_9 B_f0_8 B_f0_9 4.803489256e-01
RBF0_10 B_f0_9 B_f0_10 4.803489256e-01
RBF1_1 B_s1 B_f1_1 4.803489256e-01
RBF1_2 B_f1_1 B_f1_2 4.803489256e-01
RBF1_3 B_f1_2 B_f1_3 4.803489256e-01
RBF1_4 B_f1_3 B_f1_4 4.803489256e-01
RBF1_5 B_f1_4 B_f1_5 4.803489256e-01
RBF1_6 B_f1_5 B_f1_6 4.803489256e-01
RBF1_7 B_f1_6 B_f1_7 4.803489256e-01
RBF1_8 B_f1_7 B_f1_8 4.803489256e-01
RBF1_9 B_f1_8 B_f1_9 4.803489256e-01
RBF1_10 B_f1_9 B_f1_10 4.803489256e-01
RBF2_1 B_s2 B_f2_1 4.803489256e-01
RBF2_2 B_f2_1 B_f2_2 4.803489256e-01
RBF2_3 B_f2_2 B_f2_3 4.803489256e-01
RBF2_4 B_f2_3 B_f2_4 4.803489256e-01
RBF2_5 B_f2_4 B_f2_5 4.803489256e-01
RBF2_6 B_f2_5 B_f2_6 4.803489256e-01
RBF2_7 B_f2_6 B_f2_7 4.803489256e-01
RBF2_8 B_f2_7 B_f2_8 4.803489256e-01
RBF2_9 B_f2_8 B_f2_9 4.803489256e-01
RBF2_10 B_f2_9 B_f2_10 4.803489256e-01
RBF3_1 B_s3 B_f3_1 4.803489256e-01
RBF3_2 B_f3_1 B_f3_2 4.803489256e-01
RBF3_3 B_f3_2 B_f3_3 4.803489256e-01
RBF3_4 B_f3_3 B_f3_4 4.803489256e-01
RBF3_5 B_f3_4 B_f3_5 4.803489256e-01
RBF3_6 B_f3_5 B_f3_6 4.803489256e-01
RBF3_7 B_f3_6 B_f3_7 4.803489256e-01
RBF3_8 B_f3_7 B_f3_8 4.803489256e-01
RBF3_9 B_f3_8 B_f3_9 4.803489256e-01
RBF3_10 B_f3_9 B_f3_10 4.803489256e-01
RBF4_1 B_s4 B_f4_1 4.803489256e-01
RBF4_2 B_f4_1 B_f4_2 4.803489256e-01
RBF4_3 B_f4_2 B_f4_3 4.803489256e-01
RBF4_4 B_f4_3 B_f4_4 4.803489256e-01
RBF4_5 B_f4_4 B_f4_5 4.803489256e-01
RBF4_6 B_f4_5 B_f4_6 4.803489256e-01
RBF4_7 B_f4_6 B_f4_7 4.803489256e-01
RBF4_8 B_f4_7 B_f4_8 4.803489256e-01
RBF4_9 B_f4_8 B_f4_9 4.803489256e-01
RBF4_10 B_f4_9 B_far 4.803489256e-01
CG0 A sub 1.548047973e-17
CG1 A_s1 sub 2.241708814e-17
CG2 A_s2 sub 2.241708814e-17
CG3 A_s3 sub 2.241708814e-17
CG4 A_s4 sub 1.548047973e-17
CG5 A_f0_1 sub 1.708774266e-17
CG6 A_f0_2 sub 1.708774266e-17
CG7 A_f0_3 sub 1.708774266e-17
CG8 A_f0_4 sub 1.708774266e-17
CG9 A_f0_5 sub 1.708774266e-17
CG10 A_f0_6 sub 1.708774266e-17
CG11 A_f0_7 sub 1.708774266e-17
CG12 A_f0_8 sub 1.708774266e-17
CG13 A_f0_9 sub 1.708774266e-17
CG14 A_f0_10 sub 8.543871328e-18
CG15 A_f1_1 sub 1.708774266e-17
CG16 A_f1_2 sub 1.708774266e-17
CG17 A_f1_3 sub 1.708774266e-17
CG18 A_f1_4 sub 1.708774266e-17
CG19 A_f1_5 sub 1.708774266e-17
CG20 A_f1_6 sub 1.708774266e-17
CG21 A_f1_7 sub 1.708774266e-17
CG22 A_f1_8 sub 1.708774266e-17
CG23 A_f1_9 sub 1.708774266e-17
CG24 A_f1_10 sub 8.543871328e-18
CG25 A_f2_1 sub 1.708774266e-17
CG26 A_f2_2 sub 1.708774266e-17
CG27 A_f2_3 sub 1.708774266e-17
CG28 A_f2_4 sub 1.708774266e-17
CG29 A_f2_5 sub 1.708774266e-17
CG30 A_f2_6 sub 1.708774266e-17
CG31 A_f2_7 sub 1.708774266e-17
CG32 A_f2_8 sub 1.708774266e-17
CG33 A_f2_9 sub 1.708774266e-17
CG34 A_f2_10 sub 8.543871328e-18
CG35 A_f3_1 sub 1.708774266e-17
CG36 A_f3_2 sub 1.708774266e-17
CG37 A_f3_3 sub 1.708774266e-17
CG38 A_f3_4 sub 1.708774266e-17
CG39 A_f3_5 sub 1.708774266e-17
CG40 A_f3_6 sub 1.708774266e-17
CG41 A_f3_7 sub 1.708774266e-17
CG42 A_f3_8 sub 1.708774266e-17
CG43 A_f3_9 sub 1.708774266e-17
CG44 A_f3_10 sub 8.543871328e-18
CG45 A_f4_1 sub 1.708774266e-17
CG46 A_f4_2 sub 1.708774266e-17
CG47 A_f4_3 sub 1.708774266e-17
CG48 A_f4_4 sub 1.708774266e-17
CG49 A_f4_5 sub 1.708774266e-17
CG50 A_f4_6 sub 1.708774266e-17
CG51 A_f4_7 sub 1.708774266e-17
CG52 A_f4_8 sub 1.708774266e-17
CG53 A_f4_9 sub 1.708774266e-17
CG54 A_far sub 8.543871328e-18
CG55 B sub 1.548047973e-17
CG56 B_s1 sub 2.241708814e-17
CG57 B_s2 sub 2.241708814e-17
CG58 B_s3 sub 2.241708814e-17
CG59 B_s4 sub 1.548047973e-17
CG60 B_f0_1 sub 1.708774266e-17
CG61 B_f0_2 sub 1.708774266e-17
CG62 B_f0_3 sub 1.708774266e-17
CG63 B_f0_4 sub 1.708774266e-17
CG64 B_f0_5 sub 1.708774266e-17
CG65 B_f0_6 sub 1.708774266e-17
CG66 B_f0_7 sub 1.708774266e-17
CG67 B_f0_8 sub 1.708774266e-17
CG68 B_f0_9 sub 1.708774266e-17
CG69 B_f0_10 sub 8.543871328e-18
CG70 B_f1_1 sub 1.708774266e-17
CG71 B_f1_2 sub 1.708774266e-17
CG72 B_f1_3 sub 1.708774266e-17
CG73 B_f1_4 sub 1.708774266e-17
CG74 B_f1_5 sub 1.708774266e-17
CG75 B_f1_6 sub 1.708774266e-17
CG76 B_f1_7 sub 1.708774266e-17
CG77 B_f1_8 sub 1.708774266e-17
CG78 B_f1_9 sub 1.708774266e-17
CG79 B_f1_10 sub 8.543871328e-18
CG80 B_f2_1 sub 1.708774266e-17
CG81 B_f2_2 sub 1.708774266e-17
CG82 B_f2_3 sub 1.708774266e-17
CG83 B_f2_4 sub 1.708774266e-17
CG84 B_f2_5 sub 1.708774266e-17
CG85 B_f2_6 sub 1.708774266e-17
CG86 B_f2_7 sub 1.708774266e-17
CG87 B_f2_8 sub 1.708774266e-17
CG88 B_f2_9 sub 1.708774266e-17
CG89 B_f2_10 sub 8.543871328e-18
CG90 B_f3_1 sub 1.708774266e-17
CG91 B_f3_2 sub 1.708774266e-17
CG92 B_f3_3 sub 1.708774266e-17
CG93 B_f3_4 sub 1.708774266e-17
CG94 B_f3_5 sub 1.708774266e-17
CG95 B_f3_6 sub 1.708774266e-17
CG96 B_f3_7 sub 1.708774266e-17
CG97 B_f3_8 sub 1.708774266e-17
CG98 B_f3_9 sub 1.708774266e-17
CG99 B_f3_10 sub 8.543871328e-18
CG100 B_f4_1 sub 1.708774266e-17
CG101 B_f4_2 sub 1.708774266e-17
CG102 B_f4_3 sub 1.708774266e-17
CG103 B_f4_4 sub 1.708774266e-17
CG104 B_f4_5 sub 1.708774266e-17
CG105 B_f4_6 sub 1.708774266e-17
CG106 B_f4_7 sub 1.708774266e-17
CG107 B_f4_8 sub 1.708774266e-17
CG108 B_f4_9 sub 1.708774266e-17
CG109 B_far sub 8.543871328e-18
CC0 A B_f0_10 6.043722222e-17
CC1 A_f0_1 B_f0_9 1.208744444e-16
CC2 A_f0_2 B_f0_8 1.208744444e-16
CC3 A_f0_3 B_f0_7 1.208744444e-16
CC4 A_f0_4 B_f0_6 1.208744444e-16
CC5 A_f0_5 B_f0_5 1.208744444e-16
CC6 A_f0_6 B_f0_4 1.208744444e-16
CC7 A_f0_7 B_f0_3 1.208744444e-16
CC8 A_f0_8 B_f0_2 1.208744444e-16
CC9 A_f0_9 B_f0_1 1.208744444e-16
CC10 A_f0_10 B 6.043722222e-17
CC11 A_s1 B_f0_10 6.043722222e-17
CC12 A_f1_1 B_f0_9 1.208744444e-16
CC13 A_f1_2 B_f0_8 1.208744444e-16
CC14 A_f1_3 B_f0_7 1.208744444e-16
CC15 A_f1_4 B_f0_6 1.208744444e-16
CC16 A_f1_5 B_f0_5 1.208744444e-16
CC17 A_f1_6 B_f0_4 1.208744444e-16
CC18 A_f1_7 B_f0_3 1.208744444e-16
CC19 A_f1_8 B_f0_2 1.208744444e-16
CC20 A_f1_9 B_f0_1 1.208744444e-16
CC21 A_f1_10 B 6.043722222e-17
CC22 A_s1 B_f1_10 6.043722222e-17
CC23 A_f1_1 B_f1_9 1.208744444e-16
CC24 A_f1_2 B_f1_8 1.208744444e-16
CC25 A_f1_3 B_f1_7 1.208744444e-16
CC26 A_f1_4 B_f1_6 1.208744444e-16
CC27 A_f1_5 B_f1_5 1.208744444e-16
CC28 A_f1_6 B_f1_4 1.208744444e-16
CC29 A_f1_7 B_f1_3 1.208744444e-16
CC30 A_f1_8 B_f1_2 1.208744444e-16
CC31 A_f1_9 B_f1_1 1.208744444e-16
CC32 A_f1_10 B_s1 6.043722222e-17
CC33 A_s2 B_f1_10 6.043722222e-17
CC34 A_f2_1 B_f1_9 1.208744444e-16
CC35 A_f2_2 B_f1_8 1.208744444e-16
CC36 A_f2_3 B_f1_7 1.208744444e-16
CC37 A_f2_4 B_f1_6 1.208744444e-16
CC38 A_f2_5 B_f1_5 1.208744444e-16
CC39 A_f2_6 B_f1_4 1.208744444e-16
CC40 A_f2_7 B_f1_3 1.208744444e-16
CC41 A_f2_8 B_f1_2 1.208744444e-16
CC42 A_f2_9 B_f1_1 1.208744444e-16
CC43 A_f2_10 B_s1 6.043722222e-17
CC44 A_s2 B_f2_10 6.043722222e-17
CC45 A_f2_1 B_f2_9 1.208744444e-16
CC46 A_f2_2 B_f2_8 1.208744444e-16
CC47 A_f2_3 B_f2_7 1.208744444e-16
CC48 A_f2_4 B_f2_6 1.208744444e-16
CC49 A_f2_5 B_f2_5 1.208744444e-16
CC50 A_f2_6 B_f2_4 1.208744444e-16
CC51 A_f2_7 B_f2_3 1.208744444e-16
CC52 A_f2_8 B_f2_2 1.208744444e-16
CC53 A_f2_9 B_f2_1 1.208744444e-16
CC54 A_f2_10 B_s2 6.043722222e-17
CC55 A_s3 B_f2_10 6.043722222e-17
CC56 A_f3_1 B_f2_9 1.208744444e-16
CC57 A_f3_2 B_f2_8 1.208744444e-16
CC58 A_f3_3 B_f2_7 1.208744444e-16
CC59 A_f3_4 B_f2_6 1.208744444e-16
CC60 A_f3_5 B_f2_5 1.208744444e-16
CC61 A_f3_6 B_f2_4 1.208744444e-16
CC62 A_f3_7 B_f2_3 1.208744444e-16
CC63 A_f3_8 B_f2_2 1.208744444e-16
CC64 A_f3_9 B_f2_1 1.208744444e-16
CC65 A_f3_10 B_s2 6.043722222e-17
CC66 A_s3 B_f3_10 6.043722222e-17
CC67 A_f3_1 B_f3_9 1.208744444e-16
CC68 A_f3_2 B_f3_8 1.208744444e-16
CC69 A_f3_3 B_f3_7 1.208744444e-16
CC70 A_f3_4 B_f3_6 1.208744444e-16
CC71 A_f3_5 B_f3_5 1.208744444e-16
CC72 A_f3_6 B_f3_4 1.208744444e-16
CC73 A_f3_7 B_f3_3 1.208744444e-16
CC74 A_f3_8 B_f3_2 1.208744444e-16
CC75 A_f3_9 B_f3_1 1.208744444e-16
CC76 A_f3_10 B_s3 6.043722222e-17
CC77 A_s4 B_f3_10 6.043722222e-17
CC78 A_f4_1 B_f3_9 1.208744444e-16
CC79 A_f4_2 B_f3_8 1.208744444e-16
CC80 A_f4_3 B_f3_7 1.208744444e-16
CC81 A_f4_4 B_f3_6 1.208744444e-16
CC82 A_f4_5 B_f3_5 1.208744444e-16
CC83 A_f4_6 B_f3_4 1.208744444e-16
CC84 A_f4_7 B_f3_3 1.208744444e-16
CC85 A_f4_8 B_f3_2 1.208744444e-16
CC86 A_f4_9 B_f3_1 1.208744444e-16
CC87 A_far B_s3 6.043722222e-17
CC88 A_s4 B_far 6.043722222e-17
CC89 A_f4_1 B_f4_9 1.208744444e-16
CC90 A_f4_2 B_f4_8 1.208744444e-16
CC91 A_f4_3 B_f4_7 1.208744444e-16
CC92 A_f4_4 B_f4_6 1.208744444e-16
CC93 A_f4_5 B_f4_5 1.208744444e-16
CC94 A_f4_6 B_f4_4 1.208744444e-16
CC95 A_f4_7 B_f4_3 1.208744444e-16
CC96 A_f4_8 B_f4_2 1.208744444e-16
CC97 A_f4_9 B_f4_1 1.208744444e-16
CC98 A_far B_s4 6.043722222e-17
.ends
