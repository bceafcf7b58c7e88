# CI time

`.ci/run` must end within 60 minutes on 2 cores, and the sign-off within 45 of them. The sign-off runs each bench once for each condition and again for each planted fault at each condition. The limits file has one condition (typ), and the field bench runs once with `no_corners`.

Every figure below was measured on 2 cores (`taskset -c 0,1`) at commit 1389d6c. The bench rows are single runs of `fimra bench NAME`, the whole run is `.ci/run` on a clean clone, and the sign-off's parts are the times it prints.

| Part | Runs | Seconds a run | Seconds |
| --- | --- | --- | --- |
| pytest | 1 | 23 | 23 |
| bench cbcm | 1 condition | 26 | 26 |
| bench cbcm_step | 1 condition | 35 | 35 |
| bench field | 1 (`no_corners`) | 27 | 27 |
| faults on cbcm (no_replica_subtraction, overlapped_phases, overlapped_phases_accuracy) | 3 × 1 condition | 26 | 79 |
| faults on field (kit_sidewall, kit_sidewall_confirm) | 2 | 27 | 53 |
| sign-off spec, as printed | | | 69 |
| sign-off faults, as printed | | | 111 |
| `.ci/run`, whole, with the install | | | 258 |

The fault rows are the bench's own time times the count, not measured one by one.

## Field solves

The solves of one layer must stay within 60 s of CPU. The field bench took 24 s of user CPU on 2 cores above, Magic's 15 extractions included. `fimra field`, which also solves every minimum-width cross-section as drawn and the report's wider lines and spaces, counts the CPU of its own process for each layer, which holds every solve and leaves out Magic's child processes: 47.9 s for Metal2 in run 20261220-194954_feb1a6de06_field, on the 8-core machine with nothing else running.

## Not in the table

The frequency and length sweeps, the window, the leaky variant and the comb add benches that are not built, and the table of conditions times benches plus faults times conditions with run counts for them stays open (signoff/pending: ci_time_table).
