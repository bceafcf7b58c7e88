# Sweeps of run 20261221-012553_12aa965471_run-workers2

Written by `fimra run --workers 2` (fimra/report.py) at typ, 1.2 V, 25 C. Each structure was swept over the 5 frequencies of its window plan, leak-free and with a resistor from line A's far end to ground that carries 2% of the signal at the plan's centre. C is the slope of the current against frequency over V, and every error is against the charge-integration reference of the same RC netlist. The dividing method's errors are those of its lowest and highest point.

| structure | length_um | f_mhz | c_ff | c_error_ff | c_ref_ff | error_pct | dividing_pct | leakage_na | signal_margin | charge_margin | leaky_c_ff | leaky_error_pct | leaky_intercept_ratio | leaky_dividing_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l50 | 50 | 4.78 to 47.8 | 8.1314 | 3.0e-05 | 8.0833 | +0.595 | +0.595 to +0.600 | +0.001 ± 0.001 | 1553 | 2.800 | 8.0933 | +0.124 | 1.0007 | +0.90 to +7.86 |
| pl_m2_w200_s210_l100 | 100 | 4.58 to 45.8 | 16.2176 | 5.0e-05 | 16.1526 | +0.402 | +0.402 to +0.404 | +0.002 ± 0.001 | 1662 | 2.800 | 16.1397 | -0.080 | 1.0006 | +0.69 to +7.58 |
| pl_m2_w200_s210_l200 | 200 | 4.23 to 42.3 | 32.3786 | 6.1e-05 | 32.2914 | +0.270 | +0.270 to +0.272 | +0.004 ± 0.002 | 2149 | 2.582 | 32.2238 | -0.209 | 1.0005 | +0.54 to +7.33 |
| pl_m2_w200_s210_l500 | 500 | 3.44 to 34.4 | 80.8349 | 3.3e-04 | 80.7074 | +0.158 | +0.158 to +0.159 | +0.011 ± 0.007 | 1308 | 1.967 | 80.4814 | -0.280 | 1.0005 | +0.45 to +6.99 |
| pl_m2_w200_s210_l1000 | 1000 | 2.61 to 26.1 | 161.5629 | 2.4e-03 | 161.4061 | +0.097 | +0.098 to +0.102 | +0.058 ± 0.040 | 367.6 | 1.767 | 160.9499 | -0.283 | 1.0014 | +0.42 to +6.74 |
| pl_m2_w200_s210_l2000 | 2000 | 1.74 to 17.4 | 322.9356 | 1.5e-02 | 322.7883 | +0.046 | +0.047 to +0.060 | +0.235 ± 0.165 | 119.6 | 1.657 | 321.9169 | -0.270 | 1.0046 | +0.41 to +6.51 |
| cb_m2_w200_s210_l10 | 10 | 4.69 to 46.9 | 11.8453 | 2.2e-05 | 11.7886 | +0.481 | +0.482 to +0.485 | +0.003 ± 0.001 | 1698 | 2.800 | 11.7888 | +0.002 | 1.0009 | +0.77 to +7.70 |
| cb_m2_w200_s210_l20 | 20 | 4.42 to 44.2 | 23.4601 | 5.0e-05 | 23.3841 | +0.325 | +0.325 to +0.327 | +0.004 ± 0.001 | 1876 | 2.472 | 23.3471 | -0.158 | 1.0006 | +0.60 to +7.44 |
| cb_m2_w200_s210_l50 | 50 | 3.78 to 37.8 | 58.2828 | 1.6e-04 | 58.1708 | +0.193 | +0.193 to +0.194 | +0.007 ± 0.004 | 1813 | 2.127 | 58.0154 | -0.267 | 1.0005 | +0.47 to +7.12 |
| cb_m2_w200_s210_l100 | 100 | 3.04 to 30.4 | 116.2911 | 8.4e-04 | 116.1453 | +0.126 | +0.126 to +0.128 | +0.023 ± 0.017 | 755.8 | 1.863 | 115.8133 | -0.286 | 1.0007 | +0.43 to +6.86 |
| cb_m2_w200_s210_l200 | 200 | 2.18 to 21.8 | 232.2702 | 5.2e-03 | 232.1025 | +0.072 | +0.073 to +0.079 | +0.106 ± 0.074 | 238.9 | 1.738 | 231.4608 | -0.276 | 1.0022 | +0.41 to +6.62 |

The largest bound ratio is 0.298 (pl_m2_w200_s210_l50, leak-free).

## C against length

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16144 | 1.87e-05 | 0.0888 | 0.0176 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16146 | 1.48e-05 | 0.0834 | 0.0139 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16139 | 1.33e-06 | 0.0142 | 0.0012 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16139 | 1.32e-06 | 0.0143 | 0.0012 | 0.861 |
| comb | Metal2 | 0.2 | 0.21 | cbcm | 1.16010 | 1.22e-04 | 0.2624 | 0.0126 | nan |
| comb | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 1.16018 | 1.06e-04 | 0.2600 | 0.0109 | nan |
| comb | Metal2 | 0.2 | 0.21 | ideal switches | 1.15954 | 8.41e-06 | 0.1929 | 0.0009 | nan |
| comb | Metal2 | 0.2 | 0.21 | charge reference | 1.15954 | 8.38e-06 | 0.1929 | 0.0009 | nan |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16093 | 1.05e-05 | 0.0346 | 0.0099 | 0.859 |
| comb | Metal2 | 0.2 | 0.21 | cbcm, leaky | 1.15617 | 1.03e-04 | 0.2164 | 0.0106 | nan |

The hand estimate for Metal2 0.2 / 0.21 um is 0.18746 fF/um (plate 0.00351, fringe 0.07844, coupling 0.10551), from the printed cross-section and the typical ITF stack (fimra/handcalc.py).
