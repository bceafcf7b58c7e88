# Sweeps of run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/reports/sweeps.py) at typ, 1.2 V, 25 C. Each structure was swept over the 5 frequencies of its window plan, leak-free and with a resistor from line A's far end to ground that carries 2% of the signal at the plan's centre. C is the slope of the current against frequency over V, and every error is against the charge-integration reference of the same RC netlist. The dividing method's errors are those of its lowest and highest point.

| structure | length_um | f_mhz | c_ff | c_error_ff | c_ref_ff | error_pct | dividing_pct | leakage_na | signal_margin | charge_margin | leaky_c_ff | leaky_error_pct | leaky_intercept_ratio | leaky_dividing_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.58 to 45.8 | 16.2176 | 5.0e-05 | 16.1526 | +0.402 | +0.402 to +0.404 | +0.002 ± 0.001 | 1662 | 2.800 | 16.1397 | -0.080 | 1.0006 | +0.69 to +7.58 |
| pl_m2_w200_s210_l200 | 200 | 4.23 to 42.3 | 32.3786 | 6.1e-05 | 32.2914 | +0.270 | +0.270 to +0.272 | +0.004 ± 0.002 | 2149 | 2.582 | 32.2238 | -0.209 | 1.0005 | +0.54 to +7.33 |
| pl_m2_w200_s210_l300 | 300 | 3.93 to 39.3 | 48.5337 | 9.9e-05 | 48.4301 | +0.214 | +0.214 to +0.215 | +0.006 ± 0.003 | 2167 | 2.237 | 48.3076 | -0.253 | 1.0005 | +0.49 to +7.18 |
| cb_m2_w200_s210_l10 | 10 | 4.69 to 46.9 | 11.8453 | 2.2e-05 | 11.7886 | +0.481 | +0.482 to +0.485 | +0.003 ± 0.001 | 1698 | 2.800 | 11.7888 | +0.002 | 1.0009 | +0.77 to +7.70 |

The largest bound ratio is 0.241 (cb_m2_w200_s210_l10, leak-free).

## C against length

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16158 | 1.70e-05 | 0.0605 | 0.0037 | 0.862 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16158 | 1.73e-05 | 0.0606 | 0.0037 | 0.862 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16139 | 1.15e-07 | 0.0139 | 0.0000 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16139 | 7.22e-08 | 0.0139 | 0.0000 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16084 | 1.14e-06 | 0.0558 | 0.0002 | 0.858 |

The hand estimate for Metal2 0.2 / 0.21 um is 0.18746 fF/um (plate 0.00351, fringe 0.07844, coupling 0.10551), from the printed cross-section and the typical ITF stack (fimra/handcalc.py).
