# Ring oscillators of run 20261221-102121_f799865cdc_run-workers2

Written by `fimra run --workers 2` (fimra/reports/ring.py). Each ring closes 11 stages of one cell of the kit's SPICE netlists, each driving line A of one wire's full RC netlist with line B at ground, and its period is the mean of 5 cycles after the first 2. The stage delay is half the period over 11. Row ring_period compares the period with 22 times OpenSTA's mean compared-stage delay of the same chain with dmp_ceff_elmore and the max analysis, timed with the slews that ngspice shows in the ring, to 10%. Row ring_prediction fits the stage delay as a + bL + cL^2 on every length but one and judges each inner length unseen, to the larger of 5% and 2 ps.

## Rings

The fitted curve and its local slope are those of the fit on every length. The kit-rule band is the same ring on RC netlists extracted with the kit's own Magic tech, and the extracted-cells band the ring of the cells that Magic extracts from the kit's layouts on the project's netlists.

| cell | length_um | period_ns | frequency_mhz | stage_delay_ps | curve_ps | slope_ps_per_um | kit_rule_mhz | extracted_cells_mhz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | 2.218 | 450.86 | 100.82 | 100.84 | 0.7436 | 303.93 | 432.78 |
| sg13g2_inv_1 | 200 | 3.8617 | 258.96 | 175.53 | 175.51 | 0.7500 | 166.28 | 252.86 |
| sg13g2_inv_1 | 300 | 5.5185 | 181.21 | 250.84 | 250.83 | 0.7564 | 114.15 | 178.19 |
| sg13g2_inv_1 | 500 | 8.874 | 112.69 | 403.36 | 403.38 | 0.7692 | 69.818 | 111.5 |
| sg13g2_inv_1 | 1000 | 17.511 | 57.106 | 795.97 | 795.97 | 0.8012 | 34.916 | 56.792 |
| sg13g2_inv_4 | 100 | 0.89765 | 1114 | 40.802 | 40.927 | 0.1952 | 854.28 | 936.96 |
| sg13g2_inv_4 | 200 | 1.3377 | 747.57 | 60.803 | 60.791 | 0.2021 | 528.83 | 661.29 |
| sg13g2_inv_4 | 300 | 1.7919 | 558.08 | 81.448 | 81.35 | 0.2091 | 379.58 | 507.46 |
| sg13g2_inv_4 | 500 | 2.7425 | 364.63 | 124.66 | 124.55 | 0.2230 | 238.45 | 341.27 |
| sg13g2_inv_4 | 1000 | 5.3818 | 185.81 | 244.63 | 244.74 | 0.2578 | 117.27 | 178.83 |
| sg13g2_inv_4 | 2000 | 11.82 | 84.601 | 537.28 | 537.26 | 0.3273 | 52.301 | 82.811 |

## Period against OpenSTA

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | pl_m2_w200_s210_l100 | 2218 | 2282.68 | +2.916 |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3861.67 | 4008.21 | +3.795 |
| sg13g2_inv_1 | 300 | pl_m2_w200_s210_l300 | 5518.54 | 5680.23 | +2.930 |
| sg13g2_inv_1 | 500 | pl_m2_w200_s210_l500 | 8873.97 | 9139.62 | +2.994 |
| sg13g2_inv_1 | 1000 | pl_m2_w200_s210_l1000 | 17511.4 | 18089.7 | +3.303 |
| sg13g2_inv_4 | 100 | pl_m2_w200_s210_l100 | 897.646 | 893.825 | -0.426 |
| sg13g2_inv_4 | 200 | pl_m2_w200_s210_l200 | 1337.67 | 1315.96 | -1.623 |
| sg13g2_inv_4 | 300 | pl_m2_w200_s210_l300 | 1791.86 | 1806.41 | +0.812 |
| sg13g2_inv_4 | 500 | pl_m2_w200_s210_l500 | 2742.53 | 2842.46 | +3.644 |
| sg13g2_inv_4 | 1000 | pl_m2_w200_s210_l1000 | 5381.79 | 5546.05 | +3.052 |
| sg13g2_inv_4 | 2000 | pl_m2_w200_s210_l2000 | 11820.1 | 12010.7 | +1.612 |

Worst: +3.79% (sg13g2_inv_1, 200 um).

## Prediction

| cell | a_ps | a_error_ps | b_ps_per_um | b_error_ps_per_um | c_ps_per_um2 | c_error_ps_per_um2 | wire_0_38rc_ps_per_um2 | c_over_wire |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 26.802 | 0.034 | 0.737148 | 0.00017 | 3.202e-05 | 1.4e-07 | 2.9331e-05 | 1.092 |
| sg13g2_inv_4 | 21.759 | 0.12 | 0.188205 | 0.00035 | 3.4773e-05 | 1.6e-07 | 2.933e-05 | 1.186 |

c is printed against 0.38 r c of line A, with r and c per um fitted over the drawn lengths of the extraction. The difference is the input slew growing with length, and no bound is set on it.

| cell | length_um | predicted_ps | ring_ps | error_pct | bound_ratio |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 200 | 175.504 | 175.53 | -0.015 | 0.003 |
| sg13g2_inv_1 | 300 | 250.821 | 250.843 | -0.009 | 0.002 |
| sg13g2_inv_1 | 500 | 403.419 | 403.362 | +0.014 | 0.003 |
| sg13g2_inv_4 | 200 | 60.7856 | 60.8033 | -0.029 | 0.006 |
| sg13g2_inv_4 | 300 | 81.3218 | 81.4482 | -0.155 | 0.031 |
| sg13g2_inv_4 | 500 | 124.512 | 124.66 | -0.119 | 0.024 |
| sg13g2_inv_4 | 1000 | 245.01 | 244.627 | +0.156 | 0.031 |

Worst: bound ratio 0.031 (sg13g2_inv_4, 1000 um).
