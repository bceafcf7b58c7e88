# Driver cells and stage delay of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache

Written by `fimra run --corner typ --workers 2 --cache build/cache` (fimra/reports/stage.py). The cells are the kit's SPICE netlists, and every delay and slew is measured at the thresholds of sg13g2_stdcell_typ_1p20V_25C.lib, read from its header:

| attribute | value |
| --- | --- |
| time unit | 1e-09 s |
| capacitive load unit | 1e-12 F |
| input_threshold_pct_rise | 50 |
| input_threshold_pct_fall | 50 |
| output_threshold_pct_rise | 50 |
| output_threshold_pct_fall | 50 |
| slew_lower_threshold_pct_rise | 20 |
| slew_lower_threshold_pct_fall | 20 |
| slew_upper_threshold_pct_rise | 80 |
| slew_upper_threshold_pct_fall | 80 |
| slew_derate_from_library | 1 |

## Cell check

Each cell drives entry 1 (counted from 0) of the load index of the kit's delay table from an identical cell on the same load, and the kit's table is read at the input slew that ngspice shows, by linear interpolation in slew.

| cell | edge | load_ff | input_slew_ps | ngspice_ps | table_ps | error_pct |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 23.4 | 102.42 | 124.81 | 129.91 | -3.92 |
| sg13g2_inv_1 | fall | 23.4 | 119.83 | 126.58 | 128.07 | -1.16 |
| sg13g2_inv_4 | rise | 93.6 | 98.907 | 120.9 | 127.82 | -5.41 |
| sg13g2_inv_4 | fall | 93.6 | 115.77 | 122.52 | 126.08 | -2.83 |

## Driver resistance and internal capacitance

Each pair of neighbouring lumped loads of the driver runs (7 loads from 10 fF to the cell's max_capacitance) gives R_dr and C_int. An edge names the driving cell's output.

| cell | edge | low_ff | high_ff | r_dr_ohm | c_int_ff |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 10 | 17.627 | 6591.9 | 4.0405 |
| sg13g2_inv_1 | rise | 17.627 | 31.072 | 6588.2 | 4.0528 |
| sg13g2_inv_1 | rise | 31.072 | 54.772 | 6583.3 | 4.0789 |
| sg13g2_inv_1 | rise | 54.772 | 96.549 | 6580.6 | 4.1027 |
| sg13g2_inv_1 | rise | 96.549 | 170.19 | 6580.9 | 4.0991 |
| sg13g2_inv_1 | rise | 170.19 | 300 | 6579.7 | 4.1300 |
| sg13g2_inv_1 | fall | 10 | 17.627 | 6642.7 | 4.2288 |
| sg13g2_inv_1 | fall | 17.627 | 31.072 | 6628.9 | 4.2745 |
| sg13g2_inv_1 | fall | 31.072 | 54.772 | 6629.2 | 4.2728 |
| sg13g2_inv_1 | fall | 54.772 | 96.549 | 6623.9 | 4.3202 |
| sg13g2_inv_1 | fall | 96.549 | 170.19 | 6622.9 | 4.3345 |
| sg13g2_inv_1 | fall | 170.19 | 300 | 6622.7 | 4.3419 |
| sg13g2_inv_4 | rise | 10 | 22.209 | 1674.5 | 12.0938 |
| sg13g2_inv_4 | rise | 22.209 | 49.324 | 1654.5 | 12.5089 |
| sg13g2_inv_4 | rise | 49.324 | 109.54 | 1646.1 | 12.8239 |
| sg13g2_inv_4 | rise | 109.54 | 243.29 | 1645.9 | 12.8419 |
| sg13g2_inv_4 | rise | 243.29 | 540.32 | 1645.3 | 12.9264 |
| sg13g2_inv_4 | rise | 540.32 | 1200 | 1645.2 | 12.9720 |
| sg13g2_inv_4 | fall | 10 | 22.209 | 1686.4 | 12.8027 |
| sg13g2_inv_4 | fall | 22.209 | 49.324 | 1664.2 | 13.2687 |
| sg13g2_inv_4 | fall | 49.324 | 109.54 | 1657.3 | 13.5281 |
| sg13g2_inv_4 | fall | 109.54 | 243.29 | 1656.5 | 13.5878 |
| sg13g2_inv_4 | fall | 243.29 | 540.32 | 1655.6 | 13.7316 |
| sg13g2_inv_4 | fall | 540.32 | 1200 | 1655.5 | 13.7616 |

## Load capacitance

C_L is the delay that a receiving cell adds to the driving cell on a lumped load over 0.69 R_dr of the bracket whose lower load is that load, for the receiving cell's input edge, and is what the stage model uses (drivers.csv has it at every load). C_out, the input charge of a lone cell over a full swing of its A pin over the supply, and C_half, the charge up to the pin's midpoint over half the supply, are printed beside and not used.

| cell | input_edge | c_l_least_ff | c_l_greatest_ff | c_out_ff | c_half_ff | liberty_ff | liberty_range_ff | c_out_over_liberty |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 1.7711 | 1.7777 | 3.7482 | 2.3417 | 2.9192 | 2.576 to 3.266 | 1.284 |
| sg13g2_inv_1 | fall | 1.5335 | 1.5603 | 3.7497 | 2.3580 | 2.8157 | 2.57 to 3.245 | 1.332 |
| sg13g2_inv_4 | rise | 6.0983 | 6.1252 | 12.6589 | 8.1615 | 11.4223 | 9.875 to 13.05 | 1.108 |
| sg13g2_inv_4 | fall | 5.2343 | 5.4833 | 12.6632 | 8.1665 | 11.0198 | 9.89 to 13.17 | 1.149 |

## Load check

The driving cell with its receiving cell on the geometric mean of the two lightest loads, against 0.69 R_dr (C_int + L + C_L) with the bracket and C_L that the stage model takes for that load. The limit is 1%, and a run that misses it fails. swapped_error_pct is the same model with the other edge's C_L, printed and not judged.

| cell | edge | load_ff | c_l_ff | r_dr_ohm | c_int_ff | ngspice_ps | model_ps | error_pct | swapped_error_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 13.277 | 1.7772 | 6591.9 | 4.0405 | 86.8461 | 86.8497 | +0.004 | -1.132 |
| sg13g2_inv_1 | fall | 13.277 | 1.5603 | 6642.7 | 4.2288 | 87.3634 | 87.3882 | +0.028 | +1.167 |
| sg13g2_inv_4 | rise | 14.903 | 6.1252 | 1674.5 | 12.0938 | 38.2504 | 38.269 | +0.049 | -1.890 |
| sg13g2_inv_4 | fall | 14.903 | 5.4833 | 1686.4 | 12.8027 | 38.5502 | 38.6179 | +0.176 | +2.113 |

## Stage errors

Each entry is the worst of both edges and the 5 compared stages of the ngspice chain (full RC netlists), as the signed error, the bound ratio (over the larger of 5% and 2 ps) and the edge. The stage model, the transfer pi to the load and the driving-point pi at the driver output are judged. D2M of R_dr through the full RC netlist into C_L is printed and not judged.

| cell | structure | stage_model stage delay | transfer_pi stage delay | driving_pi near-end delay | driving_pi near-end slew | d2m stage delay |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | -1.12% (0.22, rise) | +0.02% (0.00, fall) | +0.10% (0.02, fall) | -0.36% (0.07, rise) | -19.13% (3.83, fall) |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | -0.68% (0.14, rise) | +0.05% (0.01, fall) | +0.23% (0.05, fall) | -0.70% (0.14, rise) | -10.82% (2.16, fall) |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | -0.52% (0.10, rise) | +0.08% (0.02, fall) | +0.35% (0.07, fall) | -1.05% (0.21, rise) | -7.45% (1.49, fall) |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | -0.40% (0.08, rise) | +0.15% (0.03, rise) | +0.60% (0.12, fall) | -1.72% (0.34, rise) | -4.56% (0.91, fall) |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | -0.65% (0.13, rise) | +0.35% (0.07, rise) | +1.23% (0.25, fall) | -3.32% (0.66, rise) | -2.29% (0.46, rise) |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | -2.50% (0.50, rise) | +0.03% (0.01, rise) | +0.27% (0.05, rise) | -1.44% (0.25, rise) | -36.87% (7.37, fall) |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | -2.25% (0.45, rise) | +0.12% (0.02, rise) | +0.69% (0.14, fall) | -2.76% (0.55, rise) | -25.76% (5.15, fall) |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | -2.11% (0.42, rise) | +0.25% (0.05, rise) | +1.13% (0.23, fall) | -3.96% (0.79, rise) | -19.97% (3.99, fall) |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | -2.47% (0.49, rise) | +0.58% (0.12, rise) | +1.99% (0.40, fall) | -6.20% (1.24, rise) | -13.56% (2.71, fall) |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | -3.71% (0.74, rise) | +1.61% (0.32, rise) | +3.88% (0.78, fall) | -10.69% (2.14, rise) | -8.41% (1.68, rise) |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | -5.95% (1.19, rise) | +3.84% (0.77, rise) | +6.12% (1.22, fall) | -16.45% (3.29, rise) | -7.03% (1.41, rise) |

## Worst of each judged figure

| cell | edge | length_um | structure | stage | figure | quantity | model_ps | ngspice_ps | error_pct | bound_ratio | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_4 | rise | 2000 | pl_m2_w200_s210_l2000 | 4 | stage_model | stage delay | 515.172 | 547.758 | -5.949 | 1.190 | yes |
| sg13g2_inv_4 | rise | 2000 | pl_m2_w200_s210_l2000 | 1 | transfer_pi | stage delay | 558.643 | 537.986 | +3.840 | 0.768 | yes |
| sg13g2_inv_4 | rise | 2000 | pl_m2_w200_s210_l2000 | 3 | driving_pi | near-end slew | 372.297 | 445.574 | -16.446 | 3.289 | yes |

## Models left out

- `fimra-miss:playback/driving_pi/sg13g2_inv_4/pl_m2_w200_s210_l500/typ`: driving_pi near-end slew -6.20% (rise, stage 3, bound ratio 1.24)
- `fimra-miss:playback/driving_pi/sg13g2_inv_4/pl_m2_w200_s210_l1000/typ`: driving_pi near-end slew -10.69% (rise, stage 2, bound ratio 2.14)
- `fimra-miss:playback/driving_pi/sg13g2_inv_4/pl_m2_w200_s210_l2000/typ`: driving_pi near-end slew -16.45% (rise, stage 3, bound ratio 3.29)
- `fimra-miss:stage/sg13g2_inv_4/pl_m2_w200_s210_l2000/typ`: stage_model stage delay -5.95% (rise, stage 4, bound ratio 1.19)

## Wires without a chain

A cell drives each parallel-lines structure of the list whose load stays inside the lumped loads of its driver runs, from 10 fF to the max_capacitance of its output pin: before the run by the hand estimate of C_w, alone and with the receiving cell's largest input capacitance in the Liberty, and in the chain stage by the extracted C_w with C_L of the lightest load.

- sg13g2_inv_1 has no chain on pl_m2_w200_s210_l50 (9.373 fF), whose load from the hand estimate is under the least lumped load of the driver runs, 10 fF, where the stage model has no bracket
- sg13g2_inv_1 has no chain on pl_m2_w200_s210_l2000 (377.8 fF), whose load from the hand estimate passes its max_capacitance of 300 fF
- sg13g2_inv_4 has no chain on pl_m2_w200_s210_l50 (9.373 fF), whose load from the hand estimate is under the least lumped load of the driver runs, 10 fF, where the stage model has no bracket

## Slews

Input slew of each compared stage of the chain of full RC netlists, an edge naming the stage's output (slews.csv has every variant and the delays).

| cell | structure | edge | stage 1 (ps) | stage 2 (ps) | stage 3 (ps) | stage 4 (ps) | stage 5 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | rise | 80.48 | 77.46 | 77.39 | 77.37 | 77.38 |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | fall | 92.05 | 91.32 | 91.06 | 91.06 | 91.07 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | rise | 140.27 | 137.57 | 137.55 | 137.56 | 137.56 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | fall | 161.86 | 161.78 | 161.59 | 161.59 | 161.60 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | rise | 200.31 | 198.16 | 198.19 | 198.17 | 198.17 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | fall | 231.97 | 232.75 | 232.67 | 232.67 | 232.63 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | rise | 320.95 | 320.55 | 320.70 | 320.71 | 320.72 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | fall | 373.27 | 376.38 | 376.40 | 376.40 | 376.39 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | rise | 626.78 | 634.40 | 634.97 | 634.88 | 634.95 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | fall | 732.78 | 744.93 | 745.47 | 745.53 | 745.56 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | rise | 31.91 | 29.70 | 29.68 | 29.66 | 29.67 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | fall | 36.01 | 35.37 | 35.20 | 35.20 | 35.20 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | rise | 47.35 | 45.57 | 45.60 | 45.59 | 45.60 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | fall | 54.15 | 54.10 | 53.98 | 54.00 | 53.99 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | rise | 63.03 | 61.93 | 62.00 | 62.01 | 62.00 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | fall | 72.69 | 73.44 | 73.38 | 73.38 | 73.38 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | rise | 95.24 | 96.16 | 96.39 | 96.39 | 96.39 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | fall | 111.00 | 113.85 | 113.97 | 114.00 | 113.98 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | rise | 182.11 | 191.50 | 192.23 | 192.29 | 192.26 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | fall | 214.92 | 226.41 | 227.16 | 227.24 | 227.21 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | rise | 393.55 | 431.74 | 434.14 | 434.25 | 434.30 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | fall | 466.00 | 506.88 | 509.44 | 509.56 | 509.64 |
