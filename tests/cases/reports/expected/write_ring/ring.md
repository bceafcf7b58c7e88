# Ring oscillators of run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/reports/ring.py). Each ring closes 11 stages of one cell of the kit's SPICE netlists, each driving line A of one wire's full RC netlist with line B at ground, and its period is the mean of 5 cycles after the first 2. The stage delay is half the period over 11. Row ring_period compares the period with 22 times OpenSTA's mean compared-stage delay of the same chain with dmp_ceff_elmore and the max analysis, timed with the slews that ngspice shows in the ring, to 10%. Row ring_prediction fits the stage delay as a + bL + cL^2 on every length but one and judges each inner length unseen, to the larger of 5% and 2 ps.

## Rings

The fitted curve and its local slope are those of the fit on every length. The kit-rule band is the same ring on RC netlists extracted with the kit's own Magic tech, and the extracted-cells band the ring of the cells that Magic extracts from the kit's layouts on the project's netlists.

| cell | length_um | period_ns | frequency_mhz | stage_delay_ps | curve_ps | slope_ps_per_um | kit_rule_mhz | extracted_cells_mhz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | 2.218 | 450.86 | 100.82 | nan | nan | 303.93 | 432.78 |
| sg13g2_inv_1 | 200 | 3.8617 | 258.96 | 175.53 | nan | nan | 166.28 | 252.86 |
| sg13g2_inv_1 | 300 | 5.5185 | 181.21 | 250.84 | nan | nan | 114.15 | 178.19 |
| sg13g2_inv_4 | 100 | 0.89765 | 1114 | 40.802 | nan | nan | 854.28 | 936.96 |
| sg13g2_inv_4 | 200 | 1.3377 | 747.57 | 60.803 | nan | nan | 528.83 | 661.29 |
| sg13g2_inv_4 | 300 | 1.7919 | 558.08 | 81.448 | nan | nan | 379.58 | 507.46 |

## Period against OpenSTA

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 | pl_m2_w200_s210_l100 | 2218 | 2282.68 | +2.916 |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3861.67 | 4008.21 | +3.795 |
| sg13g2_inv_1 | 300 | pl_m2_w200_s210_l300 | 5518.54 | 5680.23 | +2.930 |
| sg13g2_inv_4 | 100 | pl_m2_w200_s210_l100 | 897.646 | 893.825 | -0.426 |
| sg13g2_inv_4 | 200 | pl_m2_w200_s210_l200 | 1337.67 | 1315.96 | -1.623 |
| sg13g2_inv_4 | 300 | pl_m2_w200_s210_l300 | 1791.86 | 1806.41 | +0.812 |

Worst: +3.79% (sg13g2_inv_1, 200 um).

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
