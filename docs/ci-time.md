# CI time

`.ci/run` must end within 60 minutes on 2 cores, and the sign-off within 45 of them. The sign-off runs each bench once for each condition and again for each planted fault at each condition. The limits file has one condition (typ), and the field bench runs once with `no_corners`, so the table is 1 condition × 4 benches, plus the field bench once, plus 4 faults × 1 condition on the cbcm bench and 2 faults on the field bench.

The bench rows are single runs of `fimra bench NAME` on 2 cores (`taskset -c 0,1`) at commit 6f61b09 with nothing else running. The whole run and the sign-off's parts are the times that `.ci/run` on a clean clone of ea38e03 printed, on 2 cores with nothing else running. The benches run the same simulations at both commits. The pytest suite grew from 43 s to 74 s with the capped sweep of the comb with 10 µm fingers (tests/test_intercepts.py, about 24 s) and the ideal-switch margin test (tests/test_window_margin.py, about 5 s).

| Part | Simulations a condition | Runs | Seconds a run | Seconds |
| --- | --- | --- | --- | --- |
| pytest | | 1 | 74 | 74 |
| bench cbcm | 11 sweeps of 5 points, 11 ideal-switch and 11 charge-reference runs, 1 operating point | 1 condition | 90 | 90 |
| bench cbcm_step | 8 sessions of a free and a capped run, 1 operating point | 1 condition | 75 | 75 |
| bench fit | 11 sweeps of 5 points, 1 operating point | 1 condition | 63 | 63 |
| bench cbcm_leaky | 11 leaky sweeps of 5 points, 11 charge-reference runs, 1 operating point | 1 condition | 69 | 69 |
| bench field | 15 Magic extractions and the field solves | 1 (`no_corners`) | 35 | 35 |
| faults on cbcm (no_replica_subtraction, overlapped_phases, overlapped_phases_accuracy, short_half_period) | the cbcm bench on a patched copy | 4 × 1 condition | 90 | 360 |
| faults on field (kit_sidewall, kit_sidewall_confirm) | the field bench on a patched copy | 2 | 35 | 70 |
| sign-off spec, as printed | | | | 245 |
| sign-off faults, as printed | | | | 624 |
| `.ci/run`, whole, with the install | | | | 1001 |

The fault rows are the bench's own time times the count, not measured one by one. The sign-off printed 624 s for its faults against the 430 s that the bench times predict, and the difference was not traced. Every sweep bench calibrates the sidewall rule again and draws and extracts the 11 structures of structures/metal2.toml, which took 28.2 s on 2 cores in run 20261220-234225_1f59009061_run-workers2 (20.6 s for the calibration and 7.6 s for drawing and extraction, from the stage table of its summary), so a third to two fifths of each sweep bench.

The fit bench runs the leak-free sweeps that the cbcm bench also runs, because signoff gives a bench none of another's figures, and the window's lower bound must be judged at the corner being run (design review, D9). This costs 63 s a condition. The cbcm and leaky benches both run the charge reference of every structure for the same reason. Each planted CBCM fault reruns only the cbcm bench, and none reruns the step check.

## Main job

`fimra run` at one corner must end within 10 minutes on 2 cores. On the default list (11 structures) it took 180 s on 2 cores (`taskset -c 0,1`) in run 20261220-234225_1f59009061_run-workers2, while three more runs of `fimra run` and a study of the bench shared the machine's other cores. Its stages before the report add up to 167 s, of which the leak-free sweeps with the ideal switches and the charge reference took 53 s, the step check 41 s and the leaky sweeps 35 s (the stage table of its summary).

## Session

The simulator session saves one circuit load for every point that shares a session with another. docs/session.md measures 0.15 to 0.22 s a point on one sweep and predicts 7 to 10 s a condition for each of the cbcm, fit and leaky benches.

## Field solves

The solves of one layer must stay within 60 s of CPU. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 47.9 s for Metal2 in run 20261220-194954_feb1a6de06_field, on the 8-core machine with nothing else running.
