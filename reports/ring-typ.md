# Ring oscillators of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache

Written by `fimra run --corner typ --workers 2 --cache build/cache` (fimra/reports/ring.py). Each ring closes 11 stages of one cell of the kit's SPICE netlists, each driving line A of one wire's full RC netlist with line B at ground, and its period is the mean of 5 cycles after the first 2. The stage delay is half the period over 11. Row ring_period compares the period with 22 times OpenSTA's mean compared-stage delay of the same chain with dmp_ceff_elmore and the max analysis, timed with the slews that ngspice shows in the ring, to 10%. Row ring_prediction fits the stage delay as a + bL + cL^2 on every length but one and judges each inner length unseen, to the larger of 5% and 2 ps.

## Rings

The fitted curve and its local slope are those of the fit on every length. The kit-rule band is the same ring on RC netlists extracted with the kit's own Magic tech, and the extracted-cells band the ring of the cells that Magic extracts from the kit's layouts on the project's netlists.

| cell | length_um | period_ns | frequency_mhz | stage_delay_ps | curve_ps | slope_ps_per_um | kit_rule_mhz | extracted_cells_mhz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | 2.2375 | 446.93 | 101.7 | 101.72 | 0.7524 | 303.94 | 429.17 |
| sg13g2_inv_1 | 200 | 3.9006 | 256.37 | 177.3 | 177.28 | 0.7589 | 166.29 | 250.4 |
| sg13g2_inv_1 | 300 | 5.5772 | 179.3 | 253.51 | 253.49 | 0.7653 | 114.15 | 176.34 |
| sg13g2_inv_1 | 500 | 8.9725 | 111.45 | 407.84 | 407.86 | 0.7783 | 69.819 | 110.29 |
| sg13g2_inv_1 | 1000 | 17.713 | 56.457 | 805.12 | 805.12 | 0.8107 | 34.916 | 56.15 |
| sg13g2_inv_4 | 100 | 0.90259 | 1107.9 | 41.027 | 41.153 | 0.1974 | 854.81 | 932.63 |
| sg13g2_inv_4 | 200 | 1.3477 | 742.01 | 61.259 | 61.246 | 0.2044 | 529.01 | 656.92 |
| sg13g2_inv_4 | 300 | 1.8071 | 553.37 | 82.142 | 82.043 | 0.2115 | 379.58 | 503.56 |
| sg13g2_inv_4 | 500 | 2.7688 | 361.17 | 125.85 | 125.75 | 0.2256 | 238.44 | 338.23 |
| sg13g2_inv_4 | 1000 | 5.4387 | 183.87 | 247.21 | 247.32 | 0.2607 | 117.27 | 177.03 |
| sg13g2_inv_4 | 2000 | 11.952 | 83.667 | 543.28 | 543.26 | 0.3311 | 52.303 | 81.915 |

## Period against OpenSTA

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | pl_m2_w200_s210_l100 | 2237.48 | 2307.73 | +3.140 |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3900.64 | 4051.05 | +3.856 |
| sg13g2_inv_1 | 300 | pl_m2_w200_s210_l300 | 5577.2 | 5741.28 | +2.942 |
| sg13g2_inv_1 | 500 | pl_m2_w200_s210_l500 | 8972.52 | 9241.63 | +2.999 |
| sg13g2_inv_1 | 1000 | pl_m2_w200_s210_l1000 | 17712.6 | 18299.8 | +3.315 |
| sg13g2_inv_4 | 100 | pl_m2_w200_s210_l100 | 902.592 | 898.322 | -0.473 |
| sg13g2_inv_4 | 200 | pl_m2_w200_s210_l200 | 1347.69 | 1326.36 | -1.583 |
| sg13g2_inv_4 | 300 | pl_m2_w200_s210_l300 | 1807.11 | 1824.39 | +0.956 |
| sg13g2_inv_4 | 500 | pl_m2_w200_s210_l500 | 2768.78 | 2875.02 | +3.837 |
| sg13g2_inv_4 | 1000 | pl_m2_w200_s210_l1000 | 5438.68 | 5605.47 | +3.067 |
| sg13g2_inv_4 | 2000 | pl_m2_w200_s210_l2000 | 11952.1 | 12155.6 | +1.703 |

Worst: +3.86% (sg13g2_inv_1, 200 um).

## Prediction

| cell | a_ps | a_error_ps | b_ps_per_um | b_error_ps_per_um | c_ps_per_um2 | c_error_ps_per_um2 | wire_0_38rc_ps_per_um2 | c_over_wire |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 26.807 | 0.033 | 0.7459 | 0.00016 | 3.2408e-05 | 1.4e-07 | 2.9681e-05 | 1.092 |
| sg13g2_inv_4 | 21.764 | 0.12 | 0.190372 | 0.00035 | 3.5188e-05 | 1.6e-07 | 2.968e-05 | 1.186 |

c is printed against 0.38 r c of line A, with r and c per um fitted over the drawn lengths of the extraction. The difference is the input slew growing with length, and no bound is set on it.

| cell | length_um | predicted_ps | ring_ps | error_pct | bound_ratio |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 200 | 177.276 | 177.302 | -0.015 | 0.003 |
| sg13g2_inv_1 | 300 | 253.487 | 253.509 | -0.009 | 0.002 |
| sg13g2_inv_1 | 500 | 407.897 | 407.842 | +0.014 | 0.003 |
| sg13g2_inv_4 | 200 | 61.2406 | 61.2587 | -0.030 | 0.006 |
| sg13g2_inv_4 | 300 | 82.0141 | 82.1415 | -0.155 | 0.031 |
| sg13g2_inv_4 | 500 | 125.704 | 125.854 | -0.119 | 0.024 |
| sg13g2_inv_4 | 1000 | 247.599 | 247.213 | +0.156 | 0.031 |

Worst: bound ratio 0.031 (sg13g2_inv_4, 1000 um).
