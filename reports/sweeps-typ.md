# Sweeps of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache

Written by `fimra run --corner typ --workers 2 --cache build/cache` (fimra/reports/sweeps.py) at typ, 1.2 V, 25 C. Each structure was swept over the 5 frequencies of its window plan, leak-free and with a resistor from line A's far end to ground that carries 2% of the signal at the plan's centre. C is the slope of the current against frequency over V, and every error is against the charge-integration reference of the same RC netlist. The dividing method's errors are those of its lowest and highest point.

| structure | length_um | f_mhz | c_ff | c_error_ff | c_ref_ff | error_pct | dividing_pct | leakage_na | signal_margin | charge_margin | leaky_c_ff | leaky_error_pct | leaky_intercept_ratio | leaky_dividing_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l50 | 50 | 4.78 to 47.8 | 8.2284 | 2.9e-05 | 8.1801 | +0.591 | +0.591 to +0.596 | +0.001 ± 0.001 | 1559 | 2.800 | 8.1898 | +0.119 | 1.0007 | +0.89 to +7.85 |
| pl_m2_w200_s210_l100 | 100 | 4.58 to 45.8 | 16.4109 | 5.0e-05 | 16.3456 | +0.399 | +0.399 to +0.401 | +0.002 ± 0.001 | 1668 | 2.800 | 16.3319 | -0.084 | 1.0006 | +0.68 to +7.57 |
| pl_m2_w200_s210_l200 | 200 | 4.23 to 42.3 | 32.7643 | 6.1e-05 | 32.6767 | +0.268 | +0.268 to +0.270 | +0.004 ± 0.002 | 2149 | 2.548 | 32.6075 | -0.212 | 1.0005 | +0.54 to +7.32 |
| pl_m2_w200_s210_l300 | 300 | 3.92 to 39.2 | 49.1118 | 1.1e-04 | 49.0077 | +0.212 | +0.213 to +0.214 | +0.006 ± 0.003 | 2030 | 2.229 | 48.8832 | -0.254 | 1.0005 | +0.49 to +7.18 |
| pl_m2_w200_s210_l500 | 500 | 3.43 to 34.3 | 81.7978 | 3.5e-04 | 81.6697 | +0.157 | +0.157 to +0.158 | +0.011 ± 0.008 | 1252 | 1.958 | 81.4404 | -0.281 | 1.0005 | +0.45 to +6.99 |
| pl_m2_w200_s210_l1000 | 1000 | 2.59 to 25.9 | 163.4874 | 2.4e-03 | 163.3300 | +0.096 | +0.097 to +0.101 | +0.057 ± 0.040 | 369.3 | 1.773 | 162.8702 | -0.282 | 1.0014 | +0.42 to +6.73 |
| pl_m2_w200_s210_l2000 | 2000 | 1.73 to 17.3 | 326.7810 | 1.5e-02 | 326.6355 | +0.045 | +0.046 to +0.059 | +0.245 ± 0.172 | 115.3 | 1.651 | 325.7512 | -0.271 | 1.0048 | +0.41 to +6.51 |
| cb_m2_w200_s210_l10 | 10 | 4.69 to 46.9 | 11.8948 | 2.2e-05 | 11.8380 | +0.480 | +0.480 to +0.484 | +0.003 ± 0.001 | 1693 | 2.800 | 11.8381 | +0.001 | 1.0009 | +0.77 to +7.70 |
| cb_m2_w200_s210_l20 | 20 | 4.42 to 44.2 | 23.5483 | 5.0e-05 | 23.4721 | +0.325 | +0.325 to +0.326 | +0.004 ± 0.001 | 1877 | 2.473 | 23.4347 | -0.159 | 1.0006 | +0.60 to +7.44 |
| cb_m2_w200_s210_l50 | 50 | 3.77 to 37.7 | 58.4866 | 1.6e-04 | 58.3745 | +0.192 | +0.192 to +0.193 | +0.007 ± 0.004 | 1820 | 2.139 | 58.2190 | -0.266 | 1.0005 | +0.47 to +7.12 |
| cb_m2_w200_s210_l100 | 100 | 3.03 to 30.3 | 116.6880 | 8.3e-04 | 116.5419 | +0.125 | +0.125 to +0.128 | +0.022 ± 0.016 | 774.7 | 1.872 | 116.2099 | -0.285 | 1.0006 | +0.43 to +6.86 |
| cb_m2_w200_s210_l200 | 200 | 2.17 to 21.7 | 233.0535 | 5.1e-03 | 232.8849 | +0.072 | +0.073 to +0.079 | +0.102 ± 0.071 | 248.5 | 1.747 | 232.2444 | -0.275 | 1.0021 | +0.41 to +6.62 |

The largest bound ratio is 0.296 (pl_m2_w200_s210_l50, leak-free).

## C against length

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16336 | 1.71e-05 | 0.0930 | 0.0150 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16338 | 1.35e-05 | 0.0872 | 0.0118 | 0.872 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16331 | 1.17e-06 | 0.0148 | 0.0010 | 0.871 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16331 | 1.17e-06 | 0.0148 | 0.0010 | 0.871 |
| comb | Metal2 | 0.2 | 0.21 | cbcm | 1.16396 | 1.22e-04 | 0.2732 | 0.0125 | nan |
| comb | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 1.16404 | 1.06e-04 | 0.2709 | 0.0109 | nan |
| comb | Metal2 | 0.2 | 0.21 | ideal switches | 1.16340 | 8.45e-06 | 0.2037 | 0.0009 | nan |
| comb | Metal2 | 0.2 | 0.21 | charge reference | 1.16340 | 8.50e-06 | 0.2037 | 0.0009 | nan |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16285 | 9.02e-06 | 0.0338 | 0.0079 | 0.869 |
| comb | Metal2 | 0.2 | 0.21 | cbcm, leaky | 1.16003 | 1.04e-04 | 0.2267 | 0.0107 | nan |

The hand estimate for Metal2 0.2 / 0.21 um is 0.18746 fF/um (plate 0.00351, fringe 0.07844, coupling 0.10551), from the printed cross-section and the typical ITF stack (fimra/handcalc.py).
