# CI time

`.ci/run` must end within 60 minutes on 2 cores, and the sign-off within 45 of them. The sign-off runs each bench once for each condition and again for each planted fault at each condition. The limits file has one condition (typ), and the field and factors benches run once with `no_corners`, so the table is 1 condition × 4 benches, plus the field and factors benches once, plus 4 faults × 1 condition on the cbcm bench, 2 faults on the field bench and 1 on the factors bench.

The bench rows are single runs of `fimra bench NAME` on 2 cores (`taskset -c 0,1`) at commit 6f61b09 with nothing else running, except the factors bench, which ran at 12aa965 on cores of its own while `.ci/run` held two others. The whole run and the sign-off's parts are the times that `.ci/run` on a clean clone of 12aa965 printed, on 2 cores with nothing else on them. The other benches run the same simulations at both commits. The pytest suite grew from 74 s to 82 s with the wire-model and factors tests (tests/test_wiremodel.py and tests/test_factors.py, about 4 s, one ngspice run among them).

| Part | Simulations a condition | Runs | Seconds a run | Seconds |
| --- | --- | --- | --- | --- |
| pytest | | 1 | 82 | 82 |
| bench cbcm | 11 sweeps of 5 points, 11 ideal-switch and 11 charge-reference runs, 1 operating point | 1 condition | 90 | 90 |
| bench cbcm_step | 8 sessions of a free and a capped run, 1 operating point | 1 condition | 75 | 75 |
| bench fit | 11 sweeps of 5 points, 1 operating point | 1 condition | 63 | 63 |
| bench cbcm_leaky | 11 leaky sweeps of 5 points, 11 charge-reference runs, 1 operating point | 1 condition | 69 | 69 |
| bench field | 15 Magic extractions and the field solves | 1 (`no_corners`) | 35 | 35 |
| bench factors | 22 sessions of 2 or 5 transients of the RC netlist and both pi models, one session for the ideal step and one for the source resistor a structure | 1 (`no_corners`) | 45 | 45 |
| faults on cbcm (no_replica_subtraction, overlapped_phases, overlapped_phases_accuracy, short_half_period) | the cbcm bench on a patched copy | 4 × 1 condition | 90 | 360 |
| faults on field (kit_sidewall, kit_sidewall_confirm) | the field bench on a patched copy | 2 | 35 | 70 |
| fault on factors (lumped_factor) | the factors bench on a patched copy | 1 | 45 | 45 |
| sign-off spec, as printed | | | | 244 |
| sign-off faults, as printed | | | | 655 |
| `.ci/run`, whole, with the install | | | | 1033 |

The fault rows are the bench's own time times the count, not measured one by one. The sign-off printed 655 s for its faults against the 475 s that the bench times predict, and the difference was not traced. Every sweep bench and the factors bench calibrate the sidewall rule again and draw and extract the 11 structures of structures/metal2.toml, which took 27.8 s on 2 cores in run 20261221-012553_12aa965471_run-workers2 (20.6 s for the calibration and 7.2 s for drawing and extraction, from the stage table of its summary), so a third to two fifths of each sweep bench and about three fifths of the factors bench.

The fit bench runs the leak-free sweeps that the cbcm bench also runs, because signoff gives a bench none of another's figures, and the window's lower bound must be judged at the corner being run (design review, D9). This costs 63 s a condition. The cbcm and leaky benches both run the charge reference of every structure for the same reason. Each planted CBCM fault reruns only the cbcm bench, and none reruns the step check.

## Main job

`fimra run` at one corner must end within 10 minutes on 2 cores. On the default list (11 structures) its stages before the report added up to 183 s on 2 cores (`taskset -c 2,3`) in run 20261221-012553_12aa965471_run-workers2, while `.ci/run` held two other cores. The leak-free sweeps with the ideal switches and the charge reference took 53 s, the step check 40 s, the leaky sweeps 31 s and the wire models with the factor tests 23 s (the stage table of its summary).

## Session

The simulator session saves one circuit load for every point that shares a session with another. docs/session.md measures 0.15 to 0.22 s a point on one sweep and predicts 7 to 10 s a condition for each of the cbcm, fit and leaky benches.

## Field solves

The solves of one layer must stay within 60 s of CPU. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 47.9 s for Metal2 in run 20261220-194954_feb1a6de06_field, on the 8-core machine with nothing else running.
