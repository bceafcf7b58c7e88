# CBCM of the Metal2 parallel lines at typ

Run 20261220-172244_bb5b5a5be0_run: `fimra run` on 2026-12-20 at commit bb5b5a5be0, structures/metal2.toml, typ corner (mos_tt, 1.2 V, 25 °C), ngspice 45, 10 MHz, two start-up and five measured periods. Line A is 0.20 µm wide with line B 0.21 µm away, and both are 20-section RC netlists built from Magic's figures (docs/extraction.md).

| Length (µm) | C (fF) | C_ref (fF) | Error (%) | bound_ratio | C / length (fF/µm) |
| --- | --- | --- | --- | --- | --- |
| 100 | 26.9910 | 26.7618 | +0.857 | 0.428 | 0.2699 |
| 500 | 134.2992 | 133.7573 | +0.405 | 0.203 | 0.2686 |
| 2000 | 536.1986 | 534.9678 | +0.230 | 0.115 | 0.2681 |

The replica pair read 1.4222 fF against 1.5105 fF from the hand calculation (replica_ratio 0.942), and no overlap of the phases was measured. The 100 µm line run again with the step capped at 0.05 ns read 26.9678 fF (step_ratio 0.435).

The CBCM reads high at every length, by 0.23, 0.54 and 1.23 fF. Part of that is the reference's own shortfall: C_ref lies 0.12% below the netlist's total at every length (0.03, 0.16 and 0.63 fF), because the charge integration stops when the far end reaches 99.9% of the supply. Against the netlist's total the CBCM reads 0.20, 0.38 and 0.60 fF high. That rest has not been split into its causes yet. In planning runs the switch charge left on the midpoint at turn-off gave 0.2 fF on a lumped load (docs/cbcm.md, Clocks).
