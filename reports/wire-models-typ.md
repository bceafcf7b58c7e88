# Wire models of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache

Written by `fimra run --corner typ --workers 2 --cache build/cache` (fimra/reports/wire_models.py). Line A of each structure is driven at its near end with every node of line B at ground. The factors are judged on the parallel lines only, because a comb's line A is a tree. Each figure is compared with ngspice on the full RC netlist and bounded by the larger of 5% and 2 ps. Elmore is judged as the far end's first moment, D2M and the transfer-moment pi by the far-end 50% delay, and the driving-point pi by the near-end 50% delay behind a source resistor, because behind the ideal step both near-end delays are zero. Each model is played back behind source resistances of 0, 1, 10 R_w and loads of 0 and 20 fF.

## Worst error a structure and figure

Each cell is the signed error of the comparison with the largest bound ratio, and that ratio.

| structure | length_um | factor_038 | factor_050 | factor_069 | elmore | d2m | driving_pi | transfer_pi |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l50 | 50 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.04) | +0.00% (0.00) | +0.05% (0.00) | +151.83% (0.11) | -2.40% (0.00) |
| pl_m2_w200_s210_l100 | 100 | +0.33% (0.00) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.07% (0.00) | +95.49% (0.25) | -3.96% (0.02) |
| pl_m2_w200_s210_l200 | 200 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +66.02% (0.63) | -5.75% (0.07) |
| pl_m2_w200_s210_l300 | 300 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +55.77% (1.15) | -6.68% (0.16) |
| pl_m2_w200_s210_l500 | 500 | +0.33% (0.01) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.22% (0.03) | +47.32% (2.60) | -7.54% (0.41) |
| pl_m2_w200_s210_l1000 | 1000 | +0.34% (0.05) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.27% (0.05) | +40.83% (8.17) | -8.17% (1.50) |
| pl_m2_w200_s210_l2000 | 2000 | +0.33% (0.07) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.27% (0.05) | +37.56% (7.51) | -8.49% (1.70) |
| cb_m2_w200_s210_l10 | 10 | not judged | not judged | not judged | +0.00% (0.00) | +0.07% (0.00) | +75.14% (0.03) | -3.80% (0.03) |
| cb_m2_w200_s210_l20 | 20 | not judged | not judged | not judged | +0.00% (0.00) | -0.69% (0.00) | +35.55% (0.04) | -3.49% (0.06) |
| cb_m2_w200_s210_l50 | 50 | not judged | not judged | not judged | +0.00% (0.00) | -1.06% (0.01) | +12.94% (0.08) | -17.52% (0.18) |
| cb_m2_w200_s210_l100 | 100 | not judged | not judged | not judged | +0.00% (0.00) | -0.78% (0.02) | +6.93% (0.15) | -11.92% (0.37) |
| cb_m2_w200_s210_l200 | 200 | not judged | not judged | not judged | +0.00% (0.00) | -0.39% (0.04) | +4.78% (0.39) | -6.98% (0.74) |

## Worst of each figure

| structure | length_um | figure | quantity | source_ohm | load_ff | model_ps | ngspice_ps | error_pct | bound_ratio | judged | reason |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l2000 | 2000 | factor_038 | far-end 50% delay | 0 | 0 | 118.725 | 118.331 | +0.333 | 0.067 | yes |  |
| pl_m2_w200_s210_l1000 | 1000 | factor_050 | far-end first moment | 0 | 0 | 39.0572 | 39.0572 | -0.000 | 0.000 | yes |  |
| pl_m2_w200_s210_l500 | 500 | factor_069 | far-end 50% delay | 23913 | 0 | 1354.29 | 1361.47 | -0.528 | 0.106 | yes |  |
| cb_m2_w200_s210_l200 | 200 | elmore | far-end first moment | 972.4 | 0 | 229.118 | 229.114 | +0.002 | 0.000 | yes |  |
| pl_m2_w200_s210_l2000 | 2000 | d2m | far-end 50% delay | 956.52 | 0 | 341.024 | 340.109 | +0.269 | 0.054 | yes |  |
| pl_m2_w200_s210_l1000 | 1000 | driving_pi | near-end 50% delay | 478.26 | 20 | 59.4734 | 42.2297 | +40.833 | 8.167 | yes |  |
| pl_m2_w200_s210_l2000 | 2000 | transfer_pi | far-end 50% delay | 0 | 0 | 108.281 | 118.331 | -8.493 | 1.699 | yes |  |

## Models left out

- driving_pi of pl_m2_w200_s210_l300: near-end 50% delay +55.77% at R_s 143.5 ohm and 20 fF (bound ratio 1.15); not written
- driving_pi of pl_m2_w200_s210_l500: near-end 50% delay +47.32% at R_s 239.1 ohm and 20 fF (bound ratio 2.60); not written
- driving_pi of pl_m2_w200_s210_l1000: near-end 50% delay +40.83% at R_s 478.3 ohm and 20 fF (bound ratio 8.17); not written
- driving_pi of pl_m2_w200_s210_l2000: near-end 50% delay +37.56% at R_s 956.5 ohm and 20 fF (bound ratio 7.51); not written
- transfer_pi of pl_m2_w200_s210_l1000: far-end 50% delay -8.17% at R_s 0 ohm and 20 fF (bound ratio 1.50); not written
- transfer_pi of pl_m2_w200_s210_l2000: far-end 50% delay -8.49% at R_s 0 ohm and 0 fF (bound ratio 1.70); not written

The driving-point pi is not judged at the far end. There it reads up to 90.0% early (cb_m2_w200_s210_l20, R_s 0 ohm, 0 fF), as factors.csv shows at every point.
