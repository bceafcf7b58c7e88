# CBCM of the Metal2 parallel lines at typ

Run 20261220-195553_5444af4b1a_run: `fimra run` at commit 5444af4b1a, structures/metal2.toml, typ corner (mos_tt, 1.2 V, 25 °C), ngspice 45. The figures are copied from the run's cbcm.csv, cbcm_step.csv and length_fit.csv. Line A is 0.20 µm wide with line B 0.21 µm away, and both are 20-section RC netlists built from Magic's figures with the calibrated Metal2 sidewall rule (a = 44.868 aF/µm, b = 0.160 µm, docs/field.md) and the resistance over the printed width (docs/extraction.md). The switch pair is 0.15 / 0.30 µm with 4 ns clock edges.

## At 10 MHz

| Length (µm) | C (fF) | C ideal switches (fF) | switch_charge (fF) | C_ref (fF) | Netlist total (fF) | Error (%) | bound_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 50 | 8.1315 | 8.0833 | 0.0482 | 8.0833 | 8.0833 | +0.596 | 0.298 |
| 100 | 16.2178 | 16.1526 | 0.0652 | 16.1526 | 16.1526 | +0.404 | 0.202 |
| 500 | 80.8360 | 80.7074 | 0.1286 | 80.7074 | 80.7074 | +0.159 | 0.080 |
| 2000 | 322.9813 | 322.7883 | 0.1930 | 322.7883 | 322.7883 | +0.060 | 0.030 |

C_ref lies within 0.00001% of the netlist's own total at every length, and the ideal switches read that total to the four decimals given. The error of the CBCM is therefore its switch charge. The replica pair read 0.4605 fF against 0.4531 fF from the hand calculation (replica_ratio 1.016), and no overlap of the phases was measured.

## Step check

| Structure | Frequency (MHz) | C free step (fF) | C capped at 0.05 ns (fF) | step_ratio | Replica (fF) |
| --- | --- | --- | --- | --- | --- |
| 50 µm | 1 | 8.1315 | 8.1314 | 0.0034 | 0.4679 |
| 50 µm | 10 | 8.1315 | 8.1314 | 0.0029 | 0.4606 |
| 2000 µm | 1 | 322.9813 | 322.9802 | 0.0017 | 0.4679 |
| 2000 µm | 10 | 322.9813 | 322.9802 | 0.0017 | 0.4605 |

The replica reads 1.6% more at 1 MHz than at 10 MHz, which is the pair's off-state leakage (docs/cbcm.md, Replica hand calculation). Line A's capacitance does not carry it.

## Length fit

| Capacitance fitted | C' (fF/µm) | C0 (fF) |
| --- | --- | --- |
| CBCM | 0.16146 ± 0.000017 | 0.077 ± 0.017 |
| ideal switches | 0.16139 ± 0.00000005 | 0.0139 ± 0.0001 |
| charge reference | 0.16139 ± 0.00000004 | 0.0139 ± 0.0000 |

The ± figures are one standard error. About 82% of the C0 that the CBCM gives is switch charge, so a C0 is quoted only with this split. Every figure here compares the netlist with itself, which proves the method, not the wire. The wire is judged against the field solution: line A's total reads 0.970 to 0.972 of the field solution of its printed cross-section at these lengths (extraction.csv of the same run, total_field_ratio), and the calibrated rule is gated at unseen spaces by row extraction_field (reports/extraction-typ.md). With the kit's own sidewall rule the same lines read 0.2678 fF/µm, 1.66 times the calibrated figure.
