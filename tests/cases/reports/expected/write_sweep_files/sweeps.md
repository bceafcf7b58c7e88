# Sweeps of run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/reports/sweeps.py) at typ, 1.2 V, 25 C. Each structure was swept over the 5 frequencies of its window plan, leak-free and with a resistor from line A's far end to ground that carries 2% of the signal at the plan's centre. C is the slope of the current against frequency over V, and every error is against the charge-integration reference of the same RC netlist. The dividing method's errors are those of its lowest and highest point.

| structure | length_um | f_mhz | c_ff | c_error_ff | c_ref_ff | error_pct | dividing_pct | leakage_na | signal_margin | charge_margin | leaky_c_ff | leaky_error_pct | leaky_intercept_ratio | leaky_dividing_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.58 to 45.8 | 16.4109 | 5.0e-05 | 16.3456 | +0.399 | +0.399 to +0.401 | +0.002 ± 0.001 | 1668 | 2.800 | 16.3319 | -0.084 | 1.0006 | +0.68 to +7.57 |
| pl_m2_w200_s210_l200 | 200 | 4.23 to 42.3 | 32.7643 | 6.1e-05 | 32.6767 | +0.268 | +0.268 to +0.270 | +0.004 ± 0.002 | 2149 | 2.548 | 32.6075 | -0.212 | 1.0005 | +0.54 to +7.32 |
| pl_m2_w200_s210_l300 | 300 | 3.92 to 39.2 | 49.1118 | 1.1e-04 | 49.0077 | +0.212 | +0.213 to +0.214 | +0.006 ± 0.003 | 2030 | 2.229 | 48.8832 | -0.254 | 1.0005 | +0.49 to +7.18 |
| cb_m2_w200_s210_l10 | 10 | 4.69 to 46.9 | 11.8948 | 2.2e-05 | 11.8380 | +0.480 | +0.480 to +0.484 | +0.003 ± 0.001 | 1693 | 2.800 | 11.8381 | +0.001 | 1.0009 | +0.77 to +7.70 |

The largest bound ratio is 0.240 (cb_m2_w200_s210_l10, leak-free).

## C against length

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16350 | 1.71e-05 | 0.0614 | 0.0037 | 0.872 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16351 | 1.73e-05 | 0.0615 | 0.0037 | 0.872 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16331 | 9.21e-08 | 0.0145 | 0.0000 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16331 | 2.41e-08 | 0.0146 | 0.0000 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16276 | 8.10e-07 | 0.0562 | 0.0002 | 0.868 |

The hand estimate for Metal2 0.2 / 0.21 um is 0.18746 fF/um (plate 0.00351, fringe 0.07844, coupling 0.10551), from the printed cross-section and the typical ITF stack (fimra/handcalc.py).
