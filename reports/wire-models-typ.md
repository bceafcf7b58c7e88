# Wire models of run 20261221-082117_058577b54c_run-workers2

Written by `fimra run --workers 2` (fimra/report.py). Line A of each structure is driven at its near end with every node of line B at ground. The factors are judged on the parallel lines only, because a comb's line A is a tree. Each figure is compared with ngspice on the full RC netlist and bounded by the larger of 5% and 2 ps. Elmore is judged as the far end's first moment, D2M and the transfer-moment pi by the far-end 50% delay, and the driving-point pi by the near-end 50% delay behind a source resistor, because behind the ideal step both near-end delays are zero. Each model is played back behind source resistances of 0, 1, 10 R_w and loads of 0 and 20 fF.

## Worst error a structure and figure

Each cell is the signed error of the comparison with the largest bound ratio, and that ratio.

| structure | length_um | factor_038 | factor_050 | factor_069 | elmore | d2m | driving_pi | transfer_pi |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l50 | 50 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.04) | +0.00% (0.00) | +0.05% (0.00) | +153.16% (0.11) | -2.38% (0.00) |
| pl_m2_w200_s210_l100 | 100 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.07% (0.00) | +96.18% (0.25) | -3.93% (0.02) |
| pl_m2_w200_s210_l200 | 200 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +66.38% (0.63) | -5.72% (0.07) |
| pl_m2_w200_s210_l300 | 300 | +0.33% (0.00) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +56.02% (1.15) | -6.66% (0.16) |
| pl_m2_w200_s210_l500 | 500 | +0.33% (0.01) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.22% (0.03) | +47.47% (2.58) | -7.53% (0.41) |
| pl_m2_w200_s210_l1000 | 1000 | +0.34% (0.05) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.27% (0.05) | +40.91% (8.18) | -8.16% (1.48) |
| pl_m2_w200_s210_l2000 | 2000 | +0.33% (0.07) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.27% (0.05) | +37.60% (7.52) | -8.49% (1.70) |
| cb_m2_w200_s210_l10 | 10 | not judged | not judged | not judged | +0.00% (0.00) | +0.07% (0.00) | +75.45% (0.03) | -3.81% (0.03) |
| cb_m2_w200_s210_l20 | 20 | not judged | not judged | not judged | +0.00% (0.00) | -0.69% (0.00) | +35.69% (0.04) | -3.50% (0.06) |
| cb_m2_w200_s210_l50 | 50 | not judged | not judged | not judged | +0.00% (0.00) | -1.06% (0.01) | +12.99% (0.08) | -17.55% (0.18) |
| cb_m2_w200_s210_l100 | 100 | not judged | not judged | not judged | +0.00% (0.00) | -0.78% (0.02) | +6.95% (0.15) | -11.94% (0.37) |
| cb_m2_w200_s210_l200 | 200 | not judged | not judged | not judged | +0.00% (0.00) | -0.39% (0.04) | +4.79% (0.39) | -7.00% (0.74) |

## Worst of each figure

| structure | length_um | figure | quantity | source_ohm | load_ff | model_ps | ngspice_ps | error_pct | bound_ratio | judged | reason |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l2000 | 2000 | factor_038 | far-end 50% delay | 0 | 0 | 117.327 | 116.937 | +0.333 | 0.067 | yes |  |
| pl_m2_w200_s210_l1000 | 1000 | factor_050 | far-end first moment | 0 | 0 | 38.5971 | 38.5971 | +0.000 | 0.000 | yes |  |
| pl_m2_w200_s210_l500 | 500 | factor_069 | far-end 50% delay | 23913 | 0 | 1338.33 | 1345.43 | -0.528 | 0.106 | yes |  |
| cb_m2_w200_s210_l200 | 200 | elmore | far-end first moment | 972.4 | 0 | 228.349 | 228.345 | +0.002 | 0.000 | yes |  |
| pl_m2_w200_s210_l2000 | 2000 | d2m | far-end 50% delay | 956.52 | 0 | 337.007 | 336.103 | +0.269 | 0.054 | yes |  |
| pl_m2_w200_s210_l1000 | 1000 | driving_pi | near-end 50% delay | 478.26 | 20 | 58.8382 | 41.7557 | +40.911 | 8.182 | yes |  |
| pl_m2_w200_s210_l2000 | 2000 | transfer_pi | far-end 50% delay | 0 | 0 | 107.006 | 116.937 | -8.493 | 1.699 | yes |  |

## Models left out

- driving_pi of pl_m2_w200_s210_l300: near-end 50% delay +56.02% at R_s 143.5 ohm and 20 fF (bound ratio 1.15); not written
- driving_pi of pl_m2_w200_s210_l500: near-end 50% delay +47.47% at R_s 239.1 ohm and 20 fF (bound ratio 2.58); not written
- driving_pi of pl_m2_w200_s210_l1000: near-end 50% delay +40.91% at R_s 478.3 ohm and 20 fF (bound ratio 8.18); not written
- driving_pi of pl_m2_w200_s210_l2000: near-end 50% delay +37.60% at R_s 956.5 ohm and 20 fF (bound ratio 7.52); not written
- transfer_pi of pl_m2_w200_s210_l1000: far-end 50% delay -8.16% at R_s 0 ohm and 20 fF (bound ratio 1.48); not written
- transfer_pi of pl_m2_w200_s210_l2000: far-end 50% delay -8.49% at R_s 0 ohm and 0 fF (bound ratio 1.70); not written

The driving-point pi is not judged at the far end. There it reads up to 90.0% early (cb_m2_w200_s210_l20, R_s 0 ohm, 0 fF), as factors.csv shows at every point.
