# CI time

`.ci/run` must end within 60 minutes on 2 cores, and the sign-off within 45 of them. The sign-off runs each bench once for each condition and again for each planted fault at each condition. The limits file has one condition (typ), and the field and factors benches run once with `no_corners`, so the table is 1 condition × 6 benches, plus the field and factors benches once, plus 4 faults × 1 condition on the cbcm bench, 2 faults on the field bench, 1 on the factors bench and 2 on the chain bench.

The bench rows are single runs of `fimra bench NAME --workers 2` on 2 cores (`taskset -c 0,1`) at commit a8f4081 with nothing else running, one after another, on the default list of 12 structures, but for the chain and ring benches, single runs at 59477aa and f799865 on cores 2 and 3 (`taskset -c 2,3`) while `.ci/run` held cores 0 and 1. The whole run and the sign-off's parts are the times that `.ci/run` on a clean clone of f799865 printed on cores 0 and 1 (969 tests), while a `fimra run` held cores 2 and 3 for part of it. Its pytest suite holds a `fimra run` on one short line and a comb that is stopped after its sweeps (about 40 s) and the Ctrl-C test (about 8 s). The sign-off ran faster from fec53eb on than at dde6ae3 (268 s against 417 s for the specification rows and 410 s against 702 s for the faults at fec53eb, with the same benches), and the sidewall calibration of the main job took half its earlier time, so the machine itself ran faster, and the bench rows measured at a8f4081 are kept as the larger figures.

| Part | Simulations a condition | Runs | Seconds a run | Seconds |
| --- | --- | --- | --- | --- |
| pytest | | 1 | 153 | 153 |
| bench cbcm | 12 sweeps of 5 points, 12 ideal-switch and 12 charge-reference runs, 1 operating point | 1 condition | 95 | 95 |
| bench cbcm_step | 8 sessions of a free and a capped run, 1 operating point | 1 condition | 81 | 81 |
| bench fit | 12 sweeps of 5 points, 1 operating point | 1 condition | 73 | 73 |
| bench cbcm_leaky | 12 leaky sweeps of 5 points, 12 charge-reference runs, 1 operating point | 1 condition | 78 | 78 |
| bench chain | 2 driver sessions of 9 transients, each of the driving row bare and with its receiving cell, 11 chain sessions of 1 transient, on the 6 parallel lines that a cell drives, and 11 OpenSTA runs of both calculators and analyses | 1 condition | 45 | 45 |
| bench ring | 2 driver sessions of 9 transients, 11 ring sessions of 1 transient of twelve periods, on the 6 parallel lines that a cell drives, and 11 OpenSTA runs | 1 condition | 65 | 65 |
| bench field | 15 Magic extractions and the field solves | 1 (`no_corners`) | 40 | 40 |
| bench factors | 24 sessions of 2 or 5 transients of the RC netlist and both pi models, one session for the ideal step and one for the source resistor a structure | 1 (`no_corners`) | 59 | 59 |
| faults on cbcm (no_replica_subtraction, overlapped_phases, overlapped_phases_accuracy, short_half_period) | the cbcm bench on a patched copy | 4 × 1 condition | 95 | 380 |
| faults on field (kit_sidewall, kit_sidewall_confirm) | the field bench on a patched copy | 2 | 40 | 80 |
| fault on factors (lumped_factor) | the factors bench on a patched copy | 1 | 59 | 59 |
| faults on chain (spef_cap_unit, long_nmos) | the chain bench on a patched copy | 2 | 45 | 90 |
| sign-off spec, as printed | | | | 311 |
| sign-off faults, as printed | | | | 496 |
| `.ci/run`, whole, with the install | | | | 990 |

The fault rows are the bench's own time times the count, not measured one by one. At dde6ae3 the sign-off printed 417 s for its specification rows against the 512 s that the bench times add up to, and 702 s for its faults against 519 s, and neither difference was traced. Every sweep bench and the factors bench calibrate the sidewall rule again and draw and extract the 12 structures of structures/metal2.toml, which took 29.1 s on 2 cores in run 20261221-031436_af98126c9d_run-workers2 (21.3 s for the calibration and 7.8 s for drawing and extraction, from the stage table of its summary). The chain bench calibrates again and draws and extracts the parallel lines that a cell drives. Its OpenSTA runs took 3.3 s for the 11 chains in the main job (stage "OpenSTA chain" of run 20261221-093920_59477aae4c_run-workers2).

The fit bench runs the leak-free sweeps that the cbcm bench also runs, because signoff gives a bench none of another's figures, and the window's lower bound must be judged at the corner being run (design review, D9). This costs 73 s a condition. The cbcm and leaky benches both run the charge reference of every structure for the same reason. Each planted CBCM fault reruns only the cbcm bench, and none reruns the step check.

## Main job

`fimra run` at one corner must end within 10 minutes on 2 cores. On the default list (12 structures) its stages added up to 515 s on cores 2 and 3 in run 20261221-102121_f799865cdc_run-workers2, while `.ci/run` held cores 0 and 1. The rings took 195 s of it (33 rings, with the kit-rule extraction of the six driven lines and 11 OpenSTA runs), the extracted cells 69 s, and the leak-free sweeps 61 s, so the rings leave about 85 s of the ten minutes. Run 20261221-111443_d30ee267d4_run-workers2, with the kit-rule rings' stop time scaled by their wire capacitance, added up to 369 s the same way, with 142 s for the rings, so the machine's load, not the scaling, set most of the difference. Run 20261221-093920_59477aae4c_run-workers2, before the rings, added up to 291 s the same way, with 71 s for the extracted cells (their extraction, input charge and 11 chains) and 3 s for OpenSTA. Before those two stages they added up to 221 s on cores 2 and 3 (`taskset -c 2,3`) in run 20261221-083155_2e8176f7b0_run-workers2, while `.ci/run` held cores 0 and 1. The driver cells and chain took 50 s, the leak-free sweeps 44 s, the wire models with the factor tests 33 s, the step check 29 s and the leaky sweeps 24 s, and the three report stages 16 s in all (the stage table of its summary). Earlier its stages before the report added up to 358 s on 2 cores (`taskset -c 0,1`) in run 20261221-062654_f164fc442f_run-workers2, while a short pytest run of the stage tests, not pinned to cores, shared the machine at its start. The leak-free sweeps with the ideal switches and the charge reference took 90 s, the driver cells and chain 74 s, the step check 53 s, the wire models with the factor tests 48 s and the leaky sweeps 48 s (the stage table of its summary). Run 20261221-031436_af98126c9d_run-workers2, before the receiving cell, added up to 256 s on two other cores while other work held the rest, with 49 s for the driver cells and chain, and the stages that did not change took 284 s in the later run against 207 s, a difference that was not traced.

## Session

The simulator session saves one circuit load for every point that shares a session with another. doc/session.md measures 0.15 to 0.22 s a point on one sweep and predicts 7 to 10 s a condition for each of the cbcm, fit and leaky benches.

## Field solves

The solves of one layer must stay within 60 s of CPU. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 47.9 s for Metal2 in run 20261220-194954_feb1a6de06_field, on the 8-core machine with nothing else running.
