# CI time

`.ci/run` at three corners must end within 45 minutes on 2 cores, and within 60 at the hard limit. It runs the pytest suite and then the whole sign-off. signoff runs every bench once for each of the three conditions (typ, slow and fast), the `factors` bench too although it says `no_corners`, and it runs each planted fault's row again at each condition in a copy of the project. The sign-off time is therefore 3 conditions × 8 benches plus 9 faults × 3 conditions. signoff runs two benches at a time and about three fault copies at a time, so on 2 cores the wall time of each run below is about twice its own time, and the parts add up to more than the printed totals.

The figures are those of the `.ci/run` of e5d264e on a clean clone, pinned to cores 0 and 1 (`taskset -c 0,1`) with nothing else running, which ended in SIGNOFF PASS. A run's seconds are the time from signoff's writing its command file to its writing the command's log, in build/signoff/fimra/.

| Part | Simulations a condition | Runs | Seconds at typ, slow, fast | Seconds |
| --- | --- | --- | --- | --- |
| pytest | | 1 | | 240 |
| bench cbcm | 12 sweeps of 5 points, 12 ideal-switch and 12 charge-reference runs, 1 operating point | 3 | 126, 164, 215 | 505 |
| bench cbcm_step | 8 sessions of a free and a capped run, 1 operating point | 3 | 91, 76, 61 | 228 |
| bench fit | 12 sweeps of 5 points, 1 operating point | 3 | 75, 70, 64 | 209 |
| bench cbcm_leaky | 12 leaky sweeps of 5 points, 12 charge-reference runs, 1 operating point | 3 | 72, 107, 86 | 265 |
| bench chain | 2 driver sessions of 9 transients, each of the driving row bare and with its receiving cell, 11 chain sessions of 1 transient on the 6 parallel lines that a cell drives, and 11 OpenSTA runs of both calculators and analyses | 3 | 91, 100, 92 | 283 |
| bench ring | 2 driver sessions of 9 transients, 11 ring sessions of 1 transient of twelve periods, and 11 OpenSTA runs | 3 | 144, 153, 133 | 430 |
| bench field | the plate, grid and boundary solves, and 5 Magic extractions of the unseen spaces | 3 | 24, 25, 26 | 75 |
| bench factors | 24 sessions of 2 or 5 transients of the RC netlist and both pi models, one session for the ideal step and one for the source resistor a structure | 3 (`no_corners`) | 51, 54, 54 | 159 |
| sign-off spec, as printed | | | | 1088 |
| fault no_replica_subtraction | the cbcm bench on a patched copy | 3 | 182, 90, 196 | 468 |
| fault overlapped_phases | the cbcm bench on a patched copy | 3 | 176, 89, 181 | 446 |
| fault overlapped_phases_accuracy | the cbcm bench on a patched copy | 3 | 94, 203, 210 | 507 |
| fault short_half_period | the cbcm bench on a patched copy | 3 | 434, 699, 265 | 1398 |
| fault kit_sidewall | the field bench on a patched copy, calibrating again | 3 | 107, 224, 219 | 550 |
| fault kit_sidewall_confirm | the field bench on a patched copy | 3 | 69, 45, 45 | 159 |
| fault lumped_factor | the factors bench on a patched copy | 3 | 50, 94, 88 | 232 |
| fault spef_cap_unit | the chain bench on a patched copy | 3 | 84, 162, 141 | 387 |
| fault long_nmos | the chain bench on a patched copy | 3 | 49, 85, 74 | 208 |
| sign-off faults, as printed | | | | 1485 |
| `.ci/run`, whole, with the install | | | | 2848 |

The whole run took 47 min 28 s, 2.5 minutes over the 45-minute budget and inside the hard limit. Nothing was dropped from the sign-off to meet it. The three corners multiply every bench and fault by three, where the sign-off of one corner took 281 s for its rows and 464 s for its faults at 15fac90. The fault short_half_period is the longest item: its patch takes the switch out of the planner's time constant, so the sweeps are planned above the window, and the bench ran 3.4 and 4.3 times as long as the clean one at typ and slow (1.2 times at fast). The `factors` bench and the lumped_factor fault run at all three corners although no corner bears on them, which adds about 110 s and 180 s of run time.

## Cache

Each bench takes the calibration and the extractions of its corner from build/cache (doc/corners.md). The hits and misses below are the sums of the tallies that the benches print on their last line of standard error, in the same run.

| Stage | Part | Misses (built) | Hits | Refused |
| --- | --- | --- | --- | --- |
| calibration | specification rows | 3 | 21 | 0 |
| calibration | faults | 3 | 24 | 0 |
| extraction | specification rows | 36 | 180 | 0 |
| extraction | faults | 0 | 216 | 0 |

The specification rows build one calibration and 12 extractions for each CAP corner, in the first bench that reaches them. Every fault but the two that patch fimra/tech.py hits, because fimra/tech.py is the only patched module that calibration imports and none of the patches touches what extraction imports. The fault kit_sidewall builds its own calibration at each corner and kit_sidewall_confirm, with the same patch, finds it. Its field bench extracts the unseen spaces itself, which the cache does not hold. Without the cache each of the 51 bench runs above that extracts would calibrate and draw and extract again, about 30 s of each (29.1 s at typ on 2 cores in run 20261221-031436_af98126c9d_run-workers2, before the ground factor, and 35 s for the calibration alone in run 20261221-133230_1240496177_run-cornertyp-workers2-cachebuild-cache).

The fit bench runs the leak-free sweeps that the cbcm bench also runs, because signoff gives a bench none of another's figures, and the window's lower bound must be judged at the corner being run (design review, D9). The cbcm and leaky benches both run the charge reference of every structure for the same reason.

## Main job

`fimra run` at one corner must end within 10 minutes on 2 cores. Runs 20261221-133230_1240496177_run-cornertyp-workers2-cachebuild-cache, -cornerslow- and -cornerfast- took 11 min 4 s, 11 min 25 s and 11 min 29 s of wall time, run side by side on cores 2 and 3, 4 and 5, and 6 and 7, while `.ci/run` held cores 0 and 1, so the machine was full. The typ run's stages added up to 660 s, with 217 s for the rings, 84 s for the extracted cells and 81 s for the leak-free sweeps, and 35 s for the calibration, which now fits the ground factor as well. On a quieter machine the main job took 369 s before the wire corners (run 20261221-111443_d30ee267d4_run-workers2), and the wire corners add the calibration's ground fits and, at slow and fast, the 7 extractions of the consistent cross-section (under 2 s). No run of the main job alone on 2 cores was made at the three corners, so whether it meets the 10 minutes there is not known.

## Session

The simulator session saves one circuit load for every point that shares a session with another. doc/session.md measures 0.15 to 0.22 s a point on one sweep and predicts 7 to 10 s a condition for each of the cbcm, fit and leaky benches.

## Field solves

The solves of one layer must stay within 60 s of CPU. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 33.1 s at typ, 42.1 s at slow and 43.1 s at fast for Metal2 in runs 20261221-134547_1240496177_field-cornertyp, -cornerslow and -cornerfast, run side by side on 2 cores each.
