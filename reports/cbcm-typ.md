# CBCM of the Metal2 parallel lines at typ

Run 20261220-190523_e1cd331155_run: `fimra run` at commit e1cd331155, structures/metal2.toml, typ corner (mos_tt, 1.2 V, 25 °C), ngspice 45. The figures are copied from the run's cbcm.csv, cbcm_step.csv and length_fit.csv. Line A is 0.20 µm wide with line B 0.21 µm away, and both are 20-section RC netlists built from Magic's figures with the kit's sidewall rule (docs/extraction.md). The switch pair is 0.15 / 0.30 µm with 4 ns clock edges.

## At 10 MHz

| Length (µm) | C (fF) | C ideal switches (fF) | switch_charge (fF) | C_ref (fF) | Netlist total (fF) | Error (%) | bound_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 50 | 13.4638 | 13.4036 | 0.0602 | 13.4036 | 13.4036 | +0.449 | 0.224 |
| 100 | 26.8743 | 26.7933 | 0.0810 | 26.7933 | 26.7933 | +0.302 | 0.151 |
| 500 | 134.0703 | 133.9150 | 0.1553 | 133.9150 | 133.9150 | +0.116 | 0.058 |
| 2000 | 535.8001 | 535.5983 | 0.2018 | 535.5982 | 535.5983 | +0.038 | 0.019 |

C_ref lies within 0.00002% of the netlist's own total at every length, and the ideal switches read that total to the four decimals given. The error of the CBCM is therefore its switch charge. The replica pair read 0.4605 fF against 0.4531 fF from the hand calculation (replica_ratio 1.016), and no overlap of the phases was measured.

## Step check

| Structure | Frequency (MHz) | C free step (fF) | C capped at 0.05 ns (fF) | step_ratio | Replica (fF) |
| --- | --- | --- | --- | --- | --- |
| 50 µm | 1 | 13.4638 | 13.4636 | 0.0063 | 0.4679 |
| 50 µm | 10 | 13.4638 | 13.4636 | 0.0060 | 0.4606 |
| 2000 µm | 1 | 535.8077 | 535.8066 | 0.0010 | 0.4679 |
| 2000 µm | 10 | 535.8001 | 535.7989 | 0.0011 | 0.4605 |

The replica reads 1.6% more at 1 MHz than at 10 MHz, which is the pair's off-state leakage (docs/cbcm.md, Replica hand calculation). Line A's capacitance does not carry it.

## Length fit

| Capacitance fitted | C' (fF/µm) | C0 (fF) |
| --- | --- | --- |
| CBCM | 0.26786 ± 0.000024 | 0.097 ± 0.025 |
| ideal switches | 0.26779 ± 0.0000019 | 0.0155 ± 0.0019 |
| charge reference | 0.26779 ± 0.0000019 | 0.0155 ± 0.0019 |

The ± figures are one standard error. About 84% of the C0 that the CBCM gives is switch charge, so a C0 is quoted only with this split. Every figure here compares the netlist with itself. It proves the method, not the wire. The netlist follows the kit's own Metal2 sidewall rule, and until the field reference calibrates that rule (signoff/pending: field_reference, extraction_field) these figures carry whatever error the rule has.
