# Run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/run.py) at typ, 1.2 V, 25 C. Switch pair NMOS 0.15 um and PMOS 0.3 um wide, 0.13 um long, clock edges 4 ns, dead time 1 ns. The switch resistance of the window is 11077 ohm.

The switches and the wires follow the corner. The MOS models, the supply and the temperature are those of typ. R_w is RSMET2 of RES corner typ (88 mohm/sq) over the width printed -16 nm from the drawn one, at 25 C (1.0000 of its value at 25 C). C is extracted with the calibration of CAP corner typ, whose cross-section prints -16 nm wide with 1.0000 of the typical Metal2 thickness.

Metal2 extracted with the calibrated sidewall rule a = 44.868 aF/um, b = 0.160 um (the kit's is a = 40.981 aF/um, b = -0.033 um) and its capacitances to the substrate 1.0459 times the kit's.

## Notes

- no prediction for sg13g2_inv_1: sg13g2_inv_1 has 3 lengths; holding one out and keeping a residual needs 5
- no prediction for sg13g2_inv_4: sg13g2_inv_4 has 3 lengths; holding one out and keeping a residual needs 5

## Extraction

| structure | length_um | c_sub_ff | c_ab_ff | c_b_sub_ff | c_total_ff | c_per_um_ff | c_sub_kit_ff | c_ab_kit_ff | c_sub_field_ff | c_ab_field_ff | total_field_ratio | r_w_ohm | r_drawn_ohm | r_target_ohm | c_ratio | r_ratio | m1_ps | m1_ratio | t50_ps | t50_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.2191 | 12.1265 | 4.2191 | 16.3456 | 0.1635 | 4.0261 | 22.7672 | 4.1628 | 12.4779 | 0.9823 | 47.826 | 44.000 | 47.826 | 1.0000 | 1.0000 | 0.39087 | 1.0000 | 0.29607 | 1.0046 |
| pl_m2_w200_s210_l200 | 200 | 8.4237 | 24.2530 | 8.4237 | 32.6767 | 0.1634 | 8.0384 | 45.5344 | 8.3256 | 24.9558 | 0.9818 | 95.652 | 88.000 | 95.652 | 1.0000 | 1.0000 | 1.5628 | 1.0000 | 1.1838 | 1.0046 |
| pl_m2_w200_s210_l300 | 300 | 12.6282 | 36.3795 | 12.6282 | 49.0077 | 0.1634 | 12.0506 | 68.3017 | 12.4884 | 37.4337 | 0.9817 | 143.478 | 132.000 | 143.478 | 1.0000 | 1.0000 | 3.5158 | 1.0000 | 2.6631 | 1.0046 |
| cb_m2_w200_s210_l10 | 10 | 0.9593 | 10.8787 | 0.9593 | 11.8380 | 1.1838 | 0.9099 | 20.4245 | nan | nan | nan | 6.363 | 5.854 | 6.399 | 1.0000 | 0.9944 | 0.016415 | 1.0000 | 0.012599 | nan |

## Window plan

| structure | r_switch_ohm | r_w_ohm | c_ff | tau_ns | frequencies_mhz | top_over_5tau |
| --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 11077 | 47.83 | 16.3456 | 0.1815 | 4.58 8.14 14.4 25.7 45.8 | 1.0108 |
| pl_m2_w200_s210_l200 | 11077 | 95.65 | 32.6767 | 0.3635 | 4.23 7.52 13.3 23.7 42.3 | 1.0015 |
| pl_m2_w200_s210_l300 | 11077 | 143.5 | 49.0077 | 0.5464 | 3.92 6.97 12.3 22 39.2 | 1.0085 |
| cb_m2_w200_s210_l10 | 11077 | 6.363 | 11.8380 | 0.1312 | 4.69 8.34 14.8 26.3 46.9 | 1.0078 |

## CBCM

| structure | length_um | c_ff | c_error_ff | c_ref_ff | c_netlist_ff | ref_deviation_pct | error_pct | bound_ratio | worst_point_ratio | middle_hz | c_middle_ff | c_ideal_ff | switch_charge_ff | replica_ratio | overlap_ps | charge_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 16.4109 | 5.01e-05 | 16.3456 | 16.3456 | -0.00001 | +0.399 | 0.200 | 0.201 | 1.44e+07 | 16.4111 | 16.3456 | 0.0655 | 1.016 | 0 | 2.800 |
| pl_m2_w200_s210_l200 | 200 | 32.7643 | 6.14e-05 | 32.6767 | 32.6767 | -0.00000 | +0.268 | 0.134 | 0.135 | 1.33e+07 | 32.7648 | 32.6767 | 0.0881 | 1.016 | 0 | 2.548 |
| pl_m2_w200_s210_l300 | 300 | 49.1118 | 1.09e-04 | 49.0077 | 49.0077 | +0.00000 | +0.212 | 0.106 | 0.107 | 1.23e+07 | 49.1124 | 49.0077 | 0.1047 | 1.016 | 0 | 2.229 |
| cb_m2_w200_s210_l10 | 10 | 11.8948 | 2.17e-05 | 11.8380 | 11.8380 | +0.00001 | +0.480 | 0.240 | 0.242 | 1.48e+07 | 11.8950 | 11.8380 | 0.0570 | 1.016 | 0 | 2.800 |

## Frequency fits

| structure | variant | length_um | lowest_hz | highest_hz | c_ff | c_error_ff | leakage_na | leakage_error_na | leakage_bound_na | signal_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+06 | 4.58e+07 | 16.4109 | 5.01e-05 | +0.002433 | 0.0015 | 0.005406 | 1668 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+06 | 4.23e+07 | 32.7643 | 6.14e-05 | +0.004379 | 0.0017 | 0.007739 | 2149 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.92e+06 | 3.92e+07 | 49.1118 | 1.09e-04 | +0.005831 | 0.0028 | 0.01138 | 2030 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+06 | 4.69e+07 | 11.8948 | 2.17e-05 | +0.002637 | 0.00066 | 0.003955 | 1693 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+06 | 4.58e+07 | 16.3319 | 6.47e-05 | +6.881 | 0.0019 | 6.885 | 1.304 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+06 | 4.23e+07 | 32.6075 | 1.13e-04 | +12.5 | 0.0031 | 12.51 | 1.323 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.92e+06 | 3.92e+07 | 48.8832 | 2.07e-04 | +17.14 | 0.0053 | 17.15 | 1.341 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+06 | 4.69e+07 | 11.8381 | 4.15e-05 | +5.131 | 0.0013 | 5.133 | 1.298 |

## Leak-free intercepts

| structure | length_um | leakage_na | leakage_errors | without_top_na | without_top_errors | capped_low_na | capped_low_errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | +0.002433 | +1.64 | +0.003383 | +1.60 | +0.001885 | +1.14 |
| pl_m2_w200_s210_l200 | 200 | +0.004379 | +2.61 | +0.003127 | +1.37 | +nan | +nan |
| pl_m2_w200_s210_l300 | 300 | +0.005831 | +2.10 | +0.002088 | +1.43 | +0.004707 | +1.41 |
| cb_m2_w200_s210_l10 | 10 | +0.002637 | +4.00 | +0.002853 | +2.80 | +0.001541 | +1.52 |

## Leaky variant

| structure | length_um | r_leak_mohm | c_ff | c_error_ff | c_ref_ff | error_pct | bound_ratio | intercept_na | intercept_hand_na | intercept_ratio | dividing_low_pct | dividing_high_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 87.25 | 16.3319 | 6.47e-05 | 16.3456 | -0.084 | 0.042 | 6.881 | 6.877 | 1.0006 | +7.57 | +0.68 |
| pl_m2_w200_s210_l200 | 200 | 48.01 | 32.6075 | 1.13e-04 | 32.6767 | -0.212 | 0.106 | 12.5 | 12.5 | 1.0005 | +7.32 | +0.54 |
| pl_m2_w200_s210_l300 | 300 | 35.03 | 48.8832 | 2.07e-04 | 49.0077 | -0.254 | 0.127 | 17.14 | 17.13 | 1.0005 | +7.18 | +0.49 |
| cb_m2_w200_s210_l10 | 10 | 117.1 | 11.8381 | 4.15e-05 | 11.8380 | +0.001 | 0.000 | 5.131 | 5.126 | 1.0009 | +7.70 | +0.77 |

## Sweep points

| structure | variant | length_um | frequency_hz | current_na | residual_na | c_dividing_ff | dividing_error_pct | c_replica_ff | overlap_ps | far_residual_mv | charge_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+06 | 90.196 | -0.000875 | 16.4112 | +0.401 | 0.4615 | 0 | 3.76e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 8.14e+06 | 160.3 | +0.000395 | 16.4112 | +0.401 | 0.4607 | 0 | 4.3e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 1.44e+07 | 283.58 | +0.00221 | 16.4111 | +0.401 | 0.4603 | 0 | 3.67e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 2.57e+07 | 506.11 | -0.0024 | 16.4109 | +0.399 | 0.4608 | 0 | 3.56e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+07 | 901.94 | +0.000669 | 16.4109 | +0.400 | 0.4608 | 0 | 7.18e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+06 | 166.31 | -0.00225 | 32.7647 | +0.270 | 0.4617 | 0 | 4.11e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 7.52e+06 | 295.67 | -0.00026 | 32.7648 | +0.270 | 0.4608 | 0 | 3.44e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 1.33e+07 | 522.93 | +0.00306 | 32.7648 | +0.270 | 0.4603 | 0 | 2.75e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 2.37e+07 | 931.82 | +0.000336 | 32.7645 | +0.269 | 0.4607 | 0 | 5.14e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+07 | 1663.1 | -0.000877 | 32.7644 | +0.268 | 0.4608 | 0 | 0.00353 | 2.548 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.92e+06 | 231.02 | -0.00313 | 49.1124 | +0.214 | 0.4618 | 0 | 0.000305 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 6.97e+06 | 410.78 | -0.00106 | 49.1124 | +0.214 | 0.4609 | 0 | 3.47e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 1.23e+07 | 724.9 | +0.00282 | 49.1124 | +0.214 | 0.4604 | 0 | 4.83e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 2.2e+07 | 1296.6 | +0.00402 | 49.1122 | +0.213 | 0.4605 | 0 | 7e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.92e+07 | 2310.2 | -0.00263 | 49.1119 | +0.213 | 0.4609 | 0 | 0.0173 | 2.229 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+06 | 66.947 | +3.31e-06 | 11.8953 | +0.484 | 0.4612 | 0 | 3.91e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 8.34e+06 | 119.05 | -0.000592 | 11.8950 | +0.482 | 0.4607 | 0 | 4.29e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 1.48e+07 | 211.26 | +0.00119 | 11.8950 | +0.482 | 0.4603 | 0 | 4.33e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 2.63e+07 | 375.4 | -0.000753 | 11.8949 | +0.480 | 0.4607 | 0 | 3.59e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+07 | 669.44 | +0.000152 | 11.8949 | +0.480 | 0.4608 | 0 | 6.05e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+06 | 96.639 | -0.00202 | 17.5836 | +7.574 | 0.4615 | 0 | 0.0791 | 1.925 |
| pl_m2_w200_s210_l100 | leaky | 100 | 8.14e+06 | 166.41 | +0.000162 | 17.0364 | +4.226 | 0.4607 | 0 | 0.0791 | 1.925 |
| pl_m2_w200_s210_l100 | leaky | 100 | 1.44e+07 | 289.1 | +0.00358 | 16.7304 | +2.354 | 0.4603 | 0 | 0.0791 | 1.925 |
| pl_m2_w200_s210_l100 | leaky | 100 | 2.57e+07 | 510.56 | -0.00176 | 16.5550 | +1.281 | 0.4608 | 0 | 0.0791 | 1.925 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+07 | 904.48 | +3.32e-05 | 16.4571 | +0.682 | 0.4608 | 0 | 0.0791 | 1.925 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+06 | 178.01 | -0.00415 | 35.0697 | +7.324 | 0.4617 | 0 | 0.145 | 1.804 |
| pl_m2_w200_s210_l200 | leaky | 200 | 7.52e+06 | 306.75 | -0.000715 | 33.9929 | +4.028 | 0.4608 | 0 | 0.145 | 1.804 |
| pl_m2_w200_s210_l200 | leaky | 200 | 1.33e+07 | 532.92 | +0.00508 | 33.3911 | +2.187 | 0.4603 | 0 | 0.145 | 1.804 |
| pl_m2_w200_s210_l200 | leaky | 200 | 2.37e+07 | 939.86 | +0.0019 | 33.0471 | +1.134 | 0.4607 | 0 | 0.145 | 1.804 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+07 | 1667.7 | -0.00212 | 32.8537 | +0.542 | 0.4608 | 0 | 0.148 | 1.800 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.92e+06 | 247.08 | -0.00615 | 52.5250 | +7.177 | 0.4618 | 0 | 0.2 | 1.740 |
| pl_m2_w200_s210_l300 | leaky | 300 | 6.97e+06 | 425.99 | -0.00191 | 50.9319 | +3.926 | 0.4609 | 0 | 0.2 | 1.740 |
| pl_m2_w200_s210_l300 | leaky | 300 | 1.23e+07 | 738.66 | +0.00574 | 50.0447 | +2.116 | 0.4604 | 0 | 0.2 | 1.740 |
| pl_m2_w200_s210_l300 | leaky | 300 | 2.2e+07 | 1307.7 | +0.00722 | 49.5326 | +1.071 | 0.4605 | 0 | 0.2 | 1.740 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.92e+07 | 2316.6 | -0.0049 | 49.2474 | +0.489 | 0.4609 | 0 | 0.218 | 1.723 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+06 | 71.754 | -0.00105 | 12.7495 | +7.700 | 0.4612 | 0 | 0.0585 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 8.34e+06 | 123.61 | -0.000764 | 12.3506 | +4.331 | 0.4607 | 0 | 0.0585 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 1.48e+07 | 215.38 | +0.00258 | 12.1271 | +2.442 | 0.4603 | 0 | 0.0585 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 2.63e+07 | 378.74 | -0.000432 | 12.0006 | +1.374 | 0.4607 | 0 | 0.0585 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+07 | 671.38 | -0.00033 | 11.9292 | +0.771 | 0.4608 | 0 | 0.0586 | 1.986 |

## Step check

| structure | length_um | frequency_hz | c_ff | c_capped_ff | step_ratio | c_replica_ff |
| --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.58e+06 | 16.4112 | 16.4109 | 0.0065 | 0.4615 |
| pl_m2_w200_s210_l100 | 100 | 4.58e+07 | 16.4109 | 16.4109 | 0.0000 | 0.4608 |
| pl_m2_w200_s210_l300 | 300 | 3.92e+06 | 49.1124 | 49.1119 | 0.0052 | 0.4618 |
| pl_m2_w200_s210_l300 | 300 | 3.92e+07 | 49.1119 | 49.1119 | 0.0001 | 0.4609 |
| cb_m2_w200_s210_l10 | 10 | 4.69e+06 | 11.8953 | 11.8949 | 0.0174 | 0.4612 |
| cb_m2_w200_s210_l10 | 10 | 4.69e+07 | 11.8949 | 11.8949 | 0.0000 | 0.4608 |

## Length fit

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16350 | 1.71e-05 | 0.0614 | 0.0037 | 0.872 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16351 | 1.73e-05 | 0.0615 | 0.0037 | 0.872 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16331 | 9.21e-08 | 0.0145 | 0.0000 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16331 | 2.41e-08 | 0.0146 | 0.0000 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16276 | 8.10e-07 | 0.0562 | 0.0002 | 0.868 |

No length fit for comb Metal2 0.2 / 0.21 um: 1 length(s), and a fit needs 3.

Hand estimate for Metal2 0.2 / 0.21 um: plate 0.00351, fringe 0.07844 and coupling 0.10551, in all 0.18746 fF/um.

## Wire corners

The lines at the run's wire corner, from the RC netlists and the CBCM sweeps (corners.csv). The wire corner is the corner table's pairing, and no consistent cross-section shares it.

| cross_section | res | cap | temp_c | width_um | space_um | lengths_um | extracted_c_per_um_ff | extracted_c0_ff | r_per_um_ohm | cbcm_c_per_um_ff | cbcm_c0_ff |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| paired | typ | typ | 25 | 0.2 | 0.21 | 100 200 300 | 0.16331 | 0.0146 | 0.47826 | 0.16350 | 0.0614 |

## Wire models

Worst of each figure against ngspice (wire-models.md, factors.csv).

| structure | length_um | figure | quantity | source_ohm | load_ff | model_ps | ngspice_ps | error_pct | bound_ratio | judged | reason |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l300 | 300 | factor_038 | far-end 50% delay | 0 | 0 | 2.67199 | 2.66311 | +0.333 | 0.004 | yes |  |
| pl_m2_w200_s210_l200 | 200 | factor_050 | far-end first moment | 0 | 0 | 1.5628 | 1.5628 | -0.000 | 0.000 | yes |  |
| pl_m2_w200_s210_l200 | 200 | factor_069 | far-end 50% delay | 9565.2 | 0 | 216.744 | 217.894 | -0.528 | 0.106 | yes |  |
| pl_m2_w200_s210_l300 | 300 | elmore | far-end first moment | 1434.8 | 20 | 105.396 | 105.395 | +0.001 | 0.000 | yes |  |
| pl_m2_w200_s210_l300 | 300 | d2m | far-end 50% delay | 1434.8 | 20 | 73.6841 | 73.6207 | +0.086 | 0.017 | yes |  |
| pl_m2_w200_s210_l300 | 300 | driving_pi | near-end 50% delay | 143.48 | 20 | 6.44905 | 4.14014 | +55.769 | 1.154 | yes |  |
| pl_m2_w200_s210_l300 | 300 | transfer_pi | far-end 50% delay | 0 | 20 | 4.4259 | 4.74278 | -6.681 | 0.158 | yes |  |

Models left out:

- driving_pi of pl_m2_w200_s210_l300: near-end 50% delay +55.77% at R_s 143.5 ohm and 20 fF (bound ratio 1.15); not written

## Driver cells and stage delay

Cell check against the kit's table (stage.md).

| cell | edge | load_ff | input_slew_ps | ngspice_ps | table_ps | error_pct |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 23.4 | 102.42 | 124.81 | 129.91 | -3.92 |
| sg13g2_inv_1 | fall | 23.4 | 119.83 | 126.58 | 128.07 | -1.16 |
| sg13g2_inv_4 | rise | 93.6 | 98.907 | 120.9 | 127.82 | -5.41 |
| sg13g2_inv_4 | fall | 93.6 | 115.77 | 122.52 | 126.08 | -2.83 |

Load check of C_L (stage.md, load_check.csv).

| cell | edge | load_ff | c_l_ff | r_dr_ohm | c_int_ff | ngspice_ps | model_ps | error_pct | swapped_error_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 13.277 | 1.7772 | 6591.9 | 4.0405 | 86.8461 | 86.8497 | +0.004 | -1.132 |
| sg13g2_inv_1 | fall | 13.277 | 1.5603 | 6642.7 | 4.2288 | 87.3634 | 87.3882 | +0.028 | +1.167 |
| sg13g2_inv_4 | rise | 14.903 | 6.1252 | 1674.5 | 12.0938 | 38.2504 | 38.269 | +0.049 | -1.890 |
| sg13g2_inv_4 | fall | 14.903 | 5.4833 | 1686.4 | 12.8027 | 38.5502 | 38.6179 | +0.176 | +2.113 |

Worst of each judged figure against the ngspice chain (stage.md, chain.csv).

| cell | edge | length_um | structure | stage | figure | quantity | model_ps | ngspice_ps | error_pct | bound_ratio | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_4 | rise | 100 | pl_m2_w200_s210_l100 | 1 | stage_model | stage delay | 40.4287 | 41.4638 | -2.496 | 0.499 | yes |
| sg13g2_inv_4 | rise | 300 | pl_m2_w200_s210_l300 | 1 | transfer_pi | stage delay | 82.3951 | 82.1901 | +0.249 | 0.050 | yes |
| sg13g2_inv_4 | rise | 300 | pl_m2_w200_s210_l300 | 5 | driving_pi | near-end slew | 69.6795 | 72.5546 | -3.963 | 0.793 | yes |

Models left out:

None.

## OpenSTA chain

Worst judged stage and chain error (chain.md, sta.csv).

| cell | length_um | structure | calculator | analysis | stage | edge | sta_ps | ngspice_ps | error_pct | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | 5 | rise | 185.815 | 176.781 | +5.110 | yes |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | chain | rise | 923.665 | 886.754 | +4.163 | yes |

Chains left out:

None.

## Ring oscillators

Period against OpenSTA and the worst unseen length (ring.md).

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3900.64 | 4051.05 | +3.856 |

| cell | length_um | predicted_ps | ring_ps | error_pct | bound_ratio |
| --- | --- | --- | --- | --- | --- |

## Plots

- error_pl_m2_w200_s210_l100_slope.png
- error_pl_m2_w200_s210_l100_dividing.png
- error_pl_m2_w200_s210_l200_slope.png
- error_pl_m2_w200_s210_l200_dividing.png
- error_pl_m2_w200_s210_l300_slope.png
- error_pl_m2_w200_s210_l300_dividing.png
- error_cb_m2_w200_s210_l10_slope.png
- error_cb_m2_w200_s210_l10_dividing.png
- current_frequency_parallel_lines.png
- current_frequency_comb.png
- capacitance_length_parallel_lines.png
- capacitance_length_comb.png
- wire_error_pl_m2_w200_s210_l100.png
- wire_error_pl_m2_w200_s210_l200.png
- wire_error_pl_m2_w200_s210_l300.png
- wire_error_cb_m2_w200_s210_l10.png
- stage_error_pl_m2_w200_s210_l100_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l100_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l100_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l100_driving_pi_near_end_slew.png
- stage_error_pl_m2_w200_s210_l200_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l200_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l200_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l200_driving_pi_near_end_slew.png
- stage_error_pl_m2_w200_s210_l300_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l300_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l300_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l300_driving_pi_near_end_slew.png
- chain_delay_sg13g2_inv_1.png
- chain_delay_sg13g2_inv_4.png
- ring_frequency_sg13g2_inv_1.png
- ring_frequency_sg13g2_inv_4.png

## Stages

Wall time of each stage before the summary.

| stage | seconds | state |
| --- | --- | --- |
| corner header | 0.0 | finished |
| sidewall calibration | 35.2 | finished |
| drawing and extraction | 2.9 | finished |
| kit-rule extraction and field solutions | 2.7 | finished |
| switch resistance and window plans | 6.5 | finished |
| leak-free sweeps, ideal switches and charge reference | 32.5 | finished |
| leaky sweeps | 24.0 | finished |
| step check | 27.8 | finished |
| sweep report | 4.7 | finished |
| wire corners | 0.0 | finished |
| wire models and factor tests | 16.4 | finished |
| wire-model report | 2.5 | finished |
| driver cells and chain | 37.9 | finished |
| stage report | 3.6 | finished |
| OpenSTA chain | 2.4 | finished |
| extracted cells | 72.6 | finished |
| chain report | 0.9 | finished |
| rings | 135.2 | finished |
| ring report | 0.9 | finished |
