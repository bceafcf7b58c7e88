# Wire models of run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/reports/wire_models.py). Line A of each structure is driven at its near end with every node of line B at ground. The factors are judged on the parallel lines only, because a comb's line A is a tree. Each figure is compared with ngspice on the full RC netlist and bounded by the larger of 5% and 2 ps. Elmore is judged as the far end's first moment, D2M and the transfer-moment pi by the far-end 50% delay, and the driving-point pi by the near-end 50% delay behind a source resistor, because behind the ideal step both near-end delays are zero. Each model is played back behind source resistances of 0, 1, 10 R_w and loads of 0 and 20 fF.

## Worst error a structure and figure

Each cell is the signed error of the comparison with the largest bound ratio, and that ratio.

| structure | length_um | factor_038 | factor_050 | factor_069 | elmore | d2m | driving_pi | transfer_pi |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | +0.33% (0.00) | +0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.07% (0.00) | +95.49% (0.25) | -3.96% (0.02) |
| pl_m2_w200_s210_l200 | 200 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +66.02% (0.63) | -5.75% (0.07) |
| pl_m2_w200_s210_l300 | 300 | +0.33% (0.00) | -0.00% (0.00) | -0.53% (0.11) | +0.00% (0.00) | +0.09% (0.02) | +55.77% (1.15) | -6.68% (0.16) |
| cb_m2_w200_s210_l10 | 10 | not judged | not judged | not judged | +0.00% (0.00) | +0.07% (0.00) | +75.14% (0.03) | -3.80% (0.03) |

## Worst of each figure

| structure | length_um | figure | quantity | source_ohm | load_ff | model_ps | ngspice_ps | error_pct | bound_ratio | judged | reason |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l300 | 300 | factor_038 | far-end 50% delay | 0 | 0 | 2.67199 | 2.66311 | +0.333 | 0.004 | yes |  |
| pl_m2_w200_s210_l200 | 200 | factor_050 | far-end first moment | 0 | 0 | 1.5628 | 1.5628 | -0.000 | 0.000 | yes |  |
| pl_m2_w200_s210_l200 | 200 | factor_069 | far-end 50% delay | 9565.2 | 0 | 216.744 | 217.894 | -0.528 | 0.106 | yes |  |
| pl_m2_w200_s210_l300 | 300 | elmore | far-end first moment | 1434.8 | 20 | 105.396 | 105.395 | +0.001 | 0.000 | yes |  |
| pl_m2_w200_s210_l300 | 300 | d2m | far-end 50% delay | 1434.8 | 20 | 73.6841 | 73.6207 | +0.086 | 0.017 | yes |  |
| pl_m2_w200_s210_l300 | 300 | driving_pi | near-end 50% delay | 143.48 | 20 | 6.44905 | 4.14014 | +55.769 | 1.154 | yes |  |
| pl_m2_w200_s210_l300 | 300 | transfer_pi | far-end 50% delay | 0 | 20 | 4.4259 | 4.74278 | -6.681 | 0.158 | yes |  |

## Models left out

- driving_pi of pl_m2_w200_s210_l300: near-end 50% delay +55.77% at R_s 143.5 ohm and 20 fF (bound ratio 1.15); not written

The driving-point pi is not judged at the far end. There it reads up to 89.5% early (cb_m2_w200_s210_l10, R_s 0 ohm, 0 fF), as factors.csv shows at every point.
