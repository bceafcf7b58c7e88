# CI time

`.ci/run` at three corners must end within 45 minutes on 2 cores, and within 60 at the hard limit. It runs the pytest suite and then the whole sign-off. signoff runs every bench once for each of the three conditions (typ, slow and fast) and runs each planted fault's row again at each condition in a copy of the project, so the sign-off time is 3 conditions × 7 benches plus 9 faults × 3 conditions. signoff runs two benches at a time and about three fault copies at a time, so on 2 cores the wall time of each run below is about twice its own time, and the parts add up to more than the printed totals.

The `cbcm`, `cbcm_step` and `cbcm_leaky` benches run the fixed sample structures/signoff.toml (parallel lines of 50, 500 and 2000 µm and combs of 10, 50 and 200 µm), so the sign-off judges the rows of the CBCM family on those six structures at three corners. The `factors`, `chain`, `ring` and `field` benches keep their lists. `fimra run` judges every structure of structures/metal2.toml with the bounds of the sampled rows and fails on a miss, and a release needs a main job with no miss on the whole list at typ, slow and fast (design review, S2). The main job is not part of CI, because at three corners it would take about 20 minutes more on 2 cores (see below).

## Sign-off

The figures are those of two sign-offs run back to back on this machine, `signoff run signoff/fimra.toml` on a clean clone of 9a03203 and then of f738cfe, each with its own fresh build folder and pinned to cores 0 and 1 (`taskset -c 0,1`) with nothing else running, and both ended in SIGNOFF PASS. A run's seconds are the time from signoff's writing its command file to its writing the command's log, in build/signoff/fimra/, as `python -m fimra.reports.citime` tabulates them.

| Part | Simulations a condition | Runs | Seconds at typ, slow, fast | Seconds | At 9a03203 |
| --- | --- | --- | --- | --- | --- |
| bench cbcm | 6 sweeps of 5 points, 6 ideal-switch and 6 charge-reference runs, 1 operating point | 3 | 40, 56, 72 | 167 | 231 (12 structures) |
| bench cbcm_step | 8 sessions of a free and a capped run, 1 operating point | 3 | 36, 52, 41 | 128 | 112 |
| bench cbcm_leaky | 6 leaky sweeps of 5 points, 6 charge-reference runs, 1 operating point | 3 | 19, 20, 24 | 63 | 128 (12 structures) |
| bench fit | removed, its signal margin is printed by the cbcm bench | | | | 128 |
| bench chain | 2 driver sessions of 9 transients, each of the driving row bare and with its receiving cell, 11 chain sessions of 1 transient on the 6 parallel lines that a cell drives, and 11 OpenSTA runs of both calculators and analyses | 3 | 45, 41, 42 | 128 | 151 |
| bench ring | 2 driver sessions of 9 transients, 11 ring sessions of 1 transient of twelve periods, and 11 OpenSTA runs | 3 | 64, 65, 67 | 196 | 184 |
| bench field | the plate, grid and boundary solves, and 5 Magic extractions of the unseen spaces | 3 | 12, 13, 13 | 38 | 40 |
| bench factors | 24 sessions of 2 or 5 transients of the RC netlist and both pi models at the corner's wire corner, one session for the ideal step and one for the source resistor a structure | 3 | 28, 30, 28 | 85 | 99 (`no_corners`) |
| sign-off spec, as printed | | | | 409 | 546 |
| fault no_replica_subtraction | the cbcm bench on a patched copy | 3 | 47, 94, 93 | 235 | 401 |
| fault overlapped_phases | the cbcm bench on a patched copy | 3 | 47, 94, 92 | 233 | 383 |
| fault overlapped_phases_accuracy | the cbcm bench on a patched copy | 3 | 45, 87, 82 | 213 | 415 |
| fault short_half_period | the cbcm bench on a patched copy | 3 | 224, 111, 210 | 545 | 1036 |
| fault kit_sidewall | the field bench on a patched copy, calibrating again | 3 | 72, 139, 130 | 340 | 340 |
| fault kit_sidewall_confirm | the field bench on a patched copy | 3 | 32, 13, 36 | 80 | 149 |
| fault lumped_factor | the factors bench on a patched copy | 3 | 36, 82, 89 | 208 | 279 |
| fault spef_cap_unit | the chain bench on a patched copy | 3 | 59, 113, 124 | 295 | 325 |
| fault long_nmos | the chain bench on a patched copy, judged by row stage_model | 3 | 67, 117, 84 | 268 | 276 |
| sign-off faults, as printed | | | | 757 | 1113 |

The sign-off took 409 + 757 = 1166 s of wall time against 546 + 1113 = 1659 s at 9a03203, 0.703 of it, and its runs 3225 against 4677 s (0.690). The goal of the issue that brought in the sample was 0.6, 996 s, which this misses by 170 s. Nothing was dropped from the sign-off to meet it. The CBCM family (its three benches, the removed fit bench and its four faults) went from 2834 to 1584 s of run time, 0.56 of it. The rest, the benches of the default list and their five faults, took 1641 s against 1843 s and was not changed, and at 0.35 of the old total it leaves the CBCM family 0.25 of it to meet 0.6, which the sample of six structures out of twelve cannot give. The largest items are still the fault short_half_period (545 s) and the two chain faults (563 s together). short_half_period's patch takes the switch out of the planner's time constant, so every structure whose 5τ falls under about 20 ps gets a top point of 49.9 MHz, whose conduction time of 20 ps and step cap of a fortieth of it give about 282,000 points a transient (design review, S4). Three structures of the sample do this (the 50 µm line and the combs of 10 and 50 µm), against eight of the whole list. The cost is what the patch plants, so the step cap is left as it is.

The `factors` bench and the lumped_factor fault ran at every corner before as well, under `no_corners`, on the typical extraction. They now build at the corner's wire corner, which costs no more, because the extractions come from the cache.

## Cache

Each bench takes the calibration and the extractions of its corner from build/cache (doc/corners.md). The hits and misses below are the sums of the tallies that the benches print on their last line of standard error, in the sign-off of f738cfe above.

| Stage | Part | Misses (built) | Hits | Refused |
| --- | --- | --- | --- | --- |
| calibration | specification rows | 3 | 18 | 0 |
| calibration | faults | 3 | 24 | 0 |
| extraction | specification rows | 36 | 90 | 0 |
| extraction | faults | 0 | 144 | 0 |

The specification rows build one calibration and 12 extractions for each CAP corner, in the first bench that reaches them. Every fault but the two that patch fimra/tech.py hits, because fimra/tech.py is the only patched module that calibration imports and none of the patches touches what extraction imports. The fault kit_sidewall builds its own calibration at each corner and kit_sidewall_confirm, with the same patch, finds it. Its field bench extracts the unseen spaces itself, which the cache does not hold. Without the cache each bench run that extracts would calibrate and draw and extract again, about 20 to 35 s of each (the calibration alone took 16, 28 and 24 s at typ, slow and fast, and the drawing and extraction of the 12 structures 5 to 6 s, in runs 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache and its slow and fast twins).

The cbcm and leaky benches both run the charge reference of every structure of the sample, because signoff gives a bench none of another's figures.

## .ci/run

`.ci/run` on a clean clone of b65c496, pinned to cores 0 and 1 with CI set and an empty HOME, took 1450 s (24 min 10 s) and ended in SIGNOFF PASS: the install, then 1241 tests in 201 s, then the sign-off with 473 s for the rows and 745 s for the faults. For its first five and a half minutes a main job ran on cores 2 and 3. The pytest suite is inside its budget of 5 minutes, and the whole run inside 45 minutes.

## Main job

`fimra run` at one corner must end within 10 minutes on 2 cores. Runs 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache, -cornerslow- and -cornerfast- took 378, 409 and 409 s of wall time, run side by side on cores 2 and 3, 4 and 5, and 6 and 7 while the `.ci/run` of 9a03203 held cores 0 and 1, with an empty cache at the start. Run 20261221-202605_2d5c5ce25b_run-cornertyp-workers2-cachebuild-cache-lone at typ, with a cache folder of its own and so with an empty cache, took 384 s on cores 2 and 3, with nothing else running for its first 52 s and `.ci/run` on cores 0 and 1 for the rest. Every one of these is inside the budget of 10 minutes.

## Session

The simulator session saves one circuit load for every point that shares a session with another. doc/session.md measures 0.15 to 0.22 s a point on one sweep and predicts 7 to 10 s a condition for each of the cbcm and leaky benches.

## Field solves

The solves of one layer must stay within 60 s of CPU. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 33.1 s at typ, 42.1 s at slow and 43.1 s at fast for Metal2 in runs 20261221-134547_1240496177_field-cornertyp, -cornerslow and -cornerfast, run side by side on 2 cores each.
