# Driver cells and stage delay of run 20261221-031436_af98126c9d_run-workers2

Written by `fimra run --workers 2` (fimra/report.py). The cells are the kit's SPICE netlists, and every delay and slew is measured at the thresholds of sg13g2_stdcell_typ_1p20V_25C.lib, read from its header:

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

Each cell drives the table's load of index 1 from an identical cell on the same load, and the kit's table is read at the input slew that ngspice shows, by linear interpolation in slew.

| cell | edge | load_ff | input_slew_ps | ngspice_ps | table_ps | error_pct |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 23.4 | 102.42 | 124.82 | 129.91 | -3.92 |
| sg13g2_inv_1 | fall | 23.4 | 119.81 | 126.59 | 128.06 | -1.15 |
| sg13g2_inv_4 | rise | 93.6 | 98.909 | 120.9 | 127.82 | -5.41 |
| sg13g2_inv_4 | fall | 93.6 | 115.77 | 122.52 | 126.08 | -2.83 |

## Driver resistance and internal capacitance

Each pair of neighbouring lumped loads of the driver runs (7 loads from 10 fF to the cell's max_capacitance) gives R_dr and C_int. An edge names the driving cell's output.

| cell | edge | low_ff | high_ff | r_dr_ohm | c_int_ff |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 10 | 17.627 | 6597.5 | 4.0287 |
| sg13g2_inv_1 | rise | 17.627 | 31.072 | 6585.7 | 4.0673 |
| sg13g2_inv_1 | rise | 31.072 | 54.772 | 6582.9 | 4.0825 |
| sg13g2_inv_1 | rise | 54.772 | 96.549 | 6580.6 | 4.1024 |
| sg13g2_inv_1 | rise | 96.549 | 170.19 | 6580.8 | 4.1008 |
| sg13g2_inv_1 | rise | 170.19 | 300 | 6579.7 | 4.1286 |
| sg13g2_inv_1 | fall | 10 | 17.627 | 6641 | 4.2325 |
| sg13g2_inv_1 | fall | 17.627 | 31.072 | 6630.7 | 4.2664 |
| sg13g2_inv_1 | fall | 31.072 | 54.772 | 6627.6 | 4.2829 |
| sg13g2_inv_1 | fall | 54.772 | 96.549 | 6623.4 | 4.3200 |
| sg13g2_inv_1 | fall | 96.549 | 170.19 | 6622.4 | 4.3354 |
| sg13g2_inv_1 | fall | 170.19 | 300 | 6622.1 | 4.3445 |
| sg13g2_inv_4 | rise | 10 | 22.209 | 1674.8 | 12.0896 |
| sg13g2_inv_4 | rise | 22.209 | 49.324 | 1654.3 | 12.5144 |
| sg13g2_inv_4 | rise | 49.324 | 109.54 | 1646.5 | 12.8090 |
| sg13g2_inv_4 | rise | 109.54 | 243.29 | 1645.7 | 12.8689 |
| sg13g2_inv_4 | rise | 243.29 | 540.32 | 1645.3 | 12.9276 |
| sg13g2_inv_4 | rise | 540.32 | 1200 | 1645.2 | 12.9592 |
| sg13g2_inv_4 | fall | 10 | 22.209 | 1686.6 | 12.7999 |
| sg13g2_inv_4 | fall | 22.209 | 49.324 | 1664 | 13.2747 |
| sg13g2_inv_4 | fall | 49.324 | 109.54 | 1657.5 | 13.5191 |
| sg13g2_inv_4 | fall | 109.54 | 243.29 | 1656.3 | 13.6082 |
| sg13g2_inv_4 | fall | 243.29 | 540.32 | 1655.5 | 13.7292 |
| sg13g2_inv_4 | fall | 540.32 | 1200 | 1655.4 | 13.7687 |

## Load capacitance

C_out is the input charge of a lone cell over a full swing of its A pin over the supply, and is what the stage model uses. C_half is the charge up to the pin's midpoint over half the supply, printed beside.

| cell | input_edge | c_out_ff | c_half_ff | liberty_ff | liberty_range_ff | c_out_over_liberty |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 3.7482 | 2.3417 | 2.9192 | 2.576 to 3.266 | 1.284 |
| sg13g2_inv_1 | fall | 3.7497 | 2.3580 | 2.8157 | 2.57 to 3.245 | 1.332 |
| sg13g2_inv_4 | rise | 12.6589 | 8.1615 | 11.4223 | 9.875 to 13.05 | 1.108 |
| sg13g2_inv_4 | fall | 12.6632 | 8.1665 | 11.0198 | 9.89 to 13.17 | 1.149 |

## Stage errors

Each entry is the worst of both edges and the 5 compared stages of the ngspice chain (full RC netlists), as the signed error, the bound ratio (over the larger of 5% and 2 ps) and the edge. The stage model, the transfer pi to the load and the driving-point pi at the driver output are judged. D2M of R_dr through the full RC netlist into C_out, and the stage model with C_half in place of C_out, are printed and not judged.

| cell | length_um | stage_model stage delay | transfer_pi stage delay | driving_pi near-end delay | driving_pi near-end slew | d2m stage delay | stage_model_half stage delay |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | +9.79% (1.96, fall) | +0.02% (0.00, fall) | +0.10% (0.02, fall) | -0.37% (0.07, rise) | -9.95% (1.99, rise) | +3.44% (0.69, fall) |
| sg13g2_inv_1 | 200 | +5.55% (1.11, fall) | +0.05% (0.01, fall) | +0.22% (0.04, fall) | -0.71% (0.14, rise) | -5.57% (1.11, rise) | +1.89% (0.38, fall) |
| sg13g2_inv_1 | 300 | +3.91% (0.78, fall) | +0.08% (0.02, fall) | +0.35% (0.07, fall) | -1.04% (0.21, rise) | -3.74% (0.75, rise) | +1.32% (0.26, fall) |
| sg13g2_inv_1 | 500 | +2.44% (0.49, fall) | +0.15% (0.03, fall) | +0.61% (0.12, fall) | -1.73% (0.35, rise) | -2.14% (0.43, rise) | +0.81% (0.16, fall) |
| sg13g2_inv_1 | 1000 | +1.26% (0.25, fall) | +0.35% (0.07, rise) | +1.23% (0.25, fall) | -3.32% (0.66, rise) | -1.09% (0.22, rise) | +0.40% (0.08, fall) |
| sg13g2_inv_4 | 100 | +19.79% (3.96, fall) | +0.03% (0.01, rise) | +0.26% (0.05, rise) | -1.45% (0.25, rise) | -18.04% (3.61, rise) | +6.81% (1.36, fall) |
| sg13g2_inv_4 | 200 | +13.18% (2.64, fall) | +0.12% (0.02, rise) | +0.68% (0.14, fall) | -2.74% (0.55, rise) | -12.05% (2.41, rise) | +4.21% (0.84, fall) |
| sg13g2_inv_4 | 300 | +9.82% (1.96, fall) | +0.25% (0.05, rise) | +1.13% (0.23, fall) | -3.99% (0.80, rise) | -9.27% (1.85, rise) | +2.94% (0.59, fall) |
| sg13g2_inv_4 | 500 | +6.33% (1.27, fall) | +0.58% (0.12, rise) | +2.00% (0.40, fall) | -6.21% (1.24, rise) | -6.33% (1.27, rise) | +1.57% (0.31, fall) |
| sg13g2_inv_4 | 1000 | +2.81% (0.56, fall) | +1.61% (0.32, rise) | +3.87% (0.77, fall) | -10.69% (2.14, rise) | -4.43% (0.89, rise) | -2.49% (0.50, rise) |
| sg13g2_inv_4 | 2000 | -3.79% (0.76, rise) | +3.83% (0.77, rise) | +6.12% (1.22, fall) | -16.43% (3.29, rise) | -4.78% (0.96, rise) | -5.28% (1.06, rise) |

## Worst of each judged figure

| cell | edge | length_um | stage | figure | quantity | model_ps | ngspice_ps | error_pct | bound_ratio | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_4 | fall | 100 | 4 | stage_model | stage delay | 49.038 | 40.9374 | +19.788 | 3.958 | yes |
| sg13g2_inv_4 | rise | 2000 | 1 | transfer_pi | stage delay | 552.515 | 532.119 | +3.833 | 0.767 | yes |
| sg13g2_inv_4 | rise | 2000 | 3 | driving_pi | near-end slew | 368.161 | 440.518 | -16.426 | 3.285 | yes |

## Models left out

- `fimra-miss:playback/driving_pi/sg13g2_inv_4/500`: driving_pi near-end slew -6.21% (rise, stage 3, bound ratio 1.24)
- `fimra-miss:playback/driving_pi/sg13g2_inv_4/1000`: driving_pi near-end slew -10.69% (rise, stage 3, bound ratio 2.14)
- `fimra-miss:playback/driving_pi/sg13g2_inv_4/2000`: driving_pi near-end slew -16.43% (rise, stage 3, bound ratio 3.29)
- `fimra-miss:stage/sg13g2_inv_1/100`: stage_model stage delay +9.79% (fall, stage 3, bound ratio 1.96)
- `fimra-miss:stage/sg13g2_inv_1/200`: stage_model stage delay +5.55% (fall, stage 1, bound ratio 1.11)
- `fimra-miss:stage/sg13g2_inv_4/100`: stage_model stage delay +19.79% (fall, stage 4, bound ratio 3.96)
- `fimra-miss:stage/sg13g2_inv_4/200`: stage_model stage delay +13.18% (fall, stage 1, bound ratio 2.64)
- `fimra-miss:stage/sg13g2_inv_4/300`: stage_model stage delay +9.82% (fall, stage 1, bound ratio 1.96)
- `fimra-miss:stage/sg13g2_inv_4/500`: stage_model stage delay +6.33% (fall, stage 1, bound ratio 1.27)

## Slews

Input slew of each compared stage of the chain of full RC netlists, an edge naming the stage's output (slews.csv has every variant and the delays).

| cell | length_um | edge | stage 1 (ps) | stage 2 (ps) | stage 3 (ps) | stage 4 (ps) | stage 5 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | rise | 79.78 | 76.76 | 76.70 | 76.70 | 76.69 |
| sg13g2_inv_1 | 100 | fall | 91.23 | 90.46 | 90.24 | 90.24 | 90.24 |
| sg13g2_inv_1 | 200 | rise | 138.89 | 136.16 | 136.14 | 136.15 | 136.14 |
| sg13g2_inv_1 | 200 | fall | 160.19 | 160.11 | 159.95 | 159.94 | 159.92 |
| sg13g2_inv_1 | 300 | rise | 198.21 | 196.05 | 196.03 | 196.05 | 196.06 |
| sg13g2_inv_1 | 300 | fall | 229.52 | 230.29 | 230.15 | 230.16 | 230.17 |
| sg13g2_inv_1 | 500 | rise | 317.46 | 317.05 | 317.09 | 317.12 | 317.15 |
| sg13g2_inv_1 | 500 | fall | 369.15 | 372.17 | 372.19 | 372.23 | 372.21 |
| sg13g2_inv_1 | 1000 | rise | 619.57 | 627.16 | 627.69 | 627.70 | 627.65 |
| sg13g2_inv_1 | 1000 | fall | 724.40 | 736.42 | 736.98 | 736.92 | 736.96 |
| sg13g2_inv_4 | 100 | rise | 31.74 | 29.53 | 29.51 | 29.49 | 29.50 |
| sg13g2_inv_4 | 100 | fall | 35.80 | 35.17 | 34.99 | 34.99 | 35.00 |
| sg13g2_inv_4 | 200 | rise | 46.99 | 45.21 | 45.25 | 45.24 | 45.24 |
| sg13g2_inv_4 | 200 | fall | 53.74 | 53.68 | 53.56 | 53.56 | 53.57 |
| sg13g2_inv_4 | 300 | rise | 62.50 | 61.38 | 61.46 | 61.47 | 61.46 |
| sg13g2_inv_4 | 300 | fall | 72.06 | 72.78 | 72.72 | 72.73 | 72.74 |
| sg13g2_inv_4 | 500 | rise | 94.33 | 95.25 | 95.44 | 95.44 | 95.45 |
| sg13g2_inv_4 | 500 | fall | 109.93 | 112.72 | 112.86 | 112.87 | 112.87 |
| sg13g2_inv_4 | 1000 | rise | 180.19 | 189.47 | 190.17 | 190.28 | 190.28 |
| sg13g2_inv_4 | 1000 | fall | 212.69 | 224.00 | 224.78 | 224.83 | 224.80 |
| sg13g2_inv_4 | 2000 | rise | 389.22 | 426.98 | 429.40 | 429.51 | 429.42 |
| sg13g2_inv_4 | 2000 | fall | 460.80 | 501.34 | 503.82 | 503.96 | 504.04 |
