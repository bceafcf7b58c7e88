# Ring oscillators of run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/reports/ring.py). Each ring closes 11 stages of one cell of the kit's SPICE netlists, each driving line A of one wire's full RC netlist with line B at ground, and its period is the mean of 5 cycles after the first 2. The stage delay is half the period over 11. Row ring_period compares the period with 22 times OpenSTA's mean compared-stage delay of the same chain with dmp_ceff_elmore and the max analysis, timed with the slews that ngspice shows in the ring, to 10%. Row ring_prediction fits the stage delay as a + bL + cL^2 on every length but one and judges each inner length unseen, to the larger of 5% and 2 ps.

## Rings

The fitted curve and its local slope are those of the fit on every length. The kit-rule band is the same ring on RC netlists extracted with the kit's own Magic tech, and the extracted-cells band the ring of the cells that Magic extracts from the kit's layouts on the project's netlists.

| cell | length_um | period_ns | frequency_mhz | stage_delay_ps | curve_ps | slope_ps_per_um | kit_rule_mhz | extracted_cells_mhz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | 2.2375 | 446.93 | 101.7 | nan | nan | 303.94 | 429.17 |
| sg13g2_inv_1 | 200 | 3.9006 | 256.37 | 177.3 | nan | nan | 166.29 | 250.4 |
| sg13g2_inv_1 | 300 | 5.5772 | 179.3 | 253.51 | nan | nan | 114.15 | 176.34 |
| sg13g2_inv_4 | 100 | 0.90259 | 1107.9 | 41.027 | nan | nan | 854.81 | 932.63 |
| sg13g2_inv_4 | 200 | 1.3477 | 742.01 | 61.259 | nan | nan | 529.01 | 656.92 |
| sg13g2_inv_4 | 300 | 1.8071 | 553.37 | 82.142 | nan | nan | 379.58 | 503.56 |

## Period against OpenSTA

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | pl_m2_w200_s210_l100 | 2237.48 | 2307.73 | +3.140 |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3900.64 | 4051.05 | +3.856 |
| sg13g2_inv_1 | 300 | pl_m2_w200_s210_l300 | 5577.2 | 5741.28 | +2.942 |
| sg13g2_inv_4 | 100 | pl_m2_w200_s210_l100 | 902.592 | 898.322 | -0.473 |
| sg13g2_inv_4 | 200 | pl_m2_w200_s210_l200 | 1347.69 | 1326.36 | -1.583 |
| sg13g2_inv_4 | 300 | pl_m2_w200_s210_l300 | 1807.11 | 1824.39 | +0.956 |

Worst: +3.86% (sg13g2_inv_1, 200 um).

## Prediction

| cell | a_ps | a_error_ps | b_ps_per_um | b_error_ps_per_um | c_ps_per_um2 | c_error_ps_per_um2 | wire_0_38rc_ps_per_um2 | c_over_wire |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |

c is printed against 0.38 r c of line A, with r and c per um fitted over the drawn lengths of the extraction. The difference is the input slew growing with length, and no bound is set on it.

| cell | length_um | predicted_ps | ring_ps | error_pct | bound_ratio |
| --- | --- | --- | --- | --- | --- |

No prediction was made.

## Notes

- no prediction for sg13g2_inv_1: sg13g2_inv_1 has 3 lengths; holding one out and keeping a residual needs 5
- no prediction for sg13g2_inv_4: sg13g2_inv_4 has 3 lengths; holding one out and keeping a residual needs 5
