# Sweeps, fits and the validity window

Each structure is measured by the CBCM bench (doc/cbcm.md) at five clock frequencies that the window planner chooses for it. The five points run in one simulator session from one circuit load, and the clocks are changed between points with `alter` on the PULSE vectors of vphi1 and vphi2 (`cbcm.sweep_run`). The average current difference I = I_meas − I_replica is then fitted against frequency, and the capacitance of line A is taken from the slope. The dividing method is printed beside the fit at every point.

## Frequency fit

The fit is an ordinary least-squares line through (f, I) (fimra/fit.py, `fit_frequency`).

| Figure | Definition |
| --- | --- |
| C | slope / V, in fF, with its standard error |
| leakage | intercept, in A, with its standard error |
| residuals | I less the fitted line at each point, in the run's sweep.csv |
| dividing method | C = I / (V f) at each point, without the fit |
| leakage bound | max(intercept, 0) plus two standard errors of the intercept |

A fit needs three points or more, and raises on fewer points, on a repeated frequency, on a non-finite value and on a frequency or supply that is not positive. In the leak-free variant the intercept is small and its sign cannot be relied on, so the leakage that the window uses is the bound above. An intercept more than three standard errors below zero is a current of the wrong sign, and `leakage_bound` raises `SignFault`.

The replica pair leaks about 10 pA through its off devices (doc/cbcm.md, Replica hand calculation). The measurement pair leaks about the same, so most of it cancels in I. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache every leak-free intercept is positive, from 1.2 pA on the 50 µm lines to 0.24 nA on the 2000 µm lines, and 1.3 to 4.0 standard errors above zero (4.0 on the comb with 10 µm fingers, 2.6 pA). Two causes were found, and neither is leakage. Each run refits its intercepts in intercept.csv.

| Cause | Where | Shown by |
| --- | --- | --- |
| the top planned point has not quite settled, so it reads low | long lines and combs | the fit without the top point: +0.245 nA (1.43 standard errors) on the 2000 µm line falls to +0.03 pA, +57.4 pA on the 1000 µm line to −0.12 pA, and +0.102 nA on the comb with 200 µm fingers to −0.07 pA |
| the free step reads the lowest point high | short structures | the fit with the lowest point at the step check's capped reading: +1.2 pA on the 50 µm line falls to +0.36 pA; on the netlist of the comb with 10 µm fingers from before the ground factor (11.79 fF), a sweep with every point capped at 0.05 ns takes +2.62 pA (4.0 standard errors) to +0.11 pA (tests/test_intercepts.py) |

The 100, 200 and 300 µm lines and the combs with 20 and 50 µm fingers have no capped run, and dropping the top point leaves their intercepts between 1.4 and 1.6 standard errors above zero (1.6 to 2.6 with it), so their cause was not shown. A deficit at the top point alone gives an intercept 1.43 standard errors above zero on five points a decade wide on a log scale, whatever its size, and a surplus at the lowest point alone gives a positive intercept as well (tests/test_report.py). The leakage bound, max(intercept, 0) plus two standard errors, contains both, so they move the window's lower end up and never down, and every leak-free signal margin stays above 115.

## Length fit

C is fitted against length for each drawn cross-section of a kind with three lengths or more (fimra/reports/sweeps.py, `length_fits`). The slope is C' in fF/µm and the intercept C0 in fF. Both are fitted for the CBCM slope, the dividing method at the middle point, the ideal switches, the charge reference and the leaky variant's slope, so that C0 is never quoted without the switch charge split out. For the comb, the length is the finger length.

C' of the parallel lines is compared once with a hand estimate from the kit's ITF stack as the run's CAP corner changes it (fimra/handcalc.py, doc/corners.md), by the formulas of Sakurai and Tamaru, "Simple formulas for two- and three-dimensional capacitances". The printed width and space are used as in the field reference. The plate and fringe parts take the series permittivity of the dielectrics under the line, and the coupling the mean permittivity beside it. `fimra run` refuses a C' outside 1 ± 0.35 of the estimate. That is loose enough for formulas fitted to other geometries and tight enough to catch a factor of two. The plate and fringe formulas of "3. Parasitic capacitance basics", sections 3.2 and 3.3, give 0.0063 fF/µm to the substrate for this cross-section, against 0.0416 fF/µm in the field solution (run 20261220-194954_feb1a6de06_field), because they have no term for the field from the top and sides of a line 2.4 µm above the substrate, so they are not used.

## Validity window

For each structure the window of usable frequencies is set from its RC netlist and the switch at the corner being run (fimra/window.py).

| Bound | Condition | Terms |
| --- | --- | --- |
| upper | conduction time ≥ 5τ, τ = R_sw C + ½ R_w C | R_w and C from the RC netlist, R_sw from decks/switch_op.sp |
| lower | C V f ≥ 10 × leakage bound | leakage bound from the fit |

The conduction time is the time a gate rests at its on level in each half period, which is the half period less two dead times and two edges. A switch also conducts during part of each edge, and that time is left out, so the upper bound is on the safe side. R_sw is the larger on-resistance of the pair's NMOS and PMOS at full gate drive with half the supply across the channel, from an operating point at the corner (`cbcm.switch_resistance`). At typ R_sw is 11.08 kΩ (plan.csv of the run below). tests/test_cbcm_runs.py holds each device's on-resistance within 30% of half the supply over its saturation current from the SG13G2 Process Specification, sections 2.1 and 2.2 (IDSN013 = 480 µA/µm and IDSP013 = 215 µA/µm at target, times the width), a hand calculation that gives 8.33 kΩ and 9.30 kΩ.

The planner puts the top point at the frequency where the conduction time is exactly 5τ, rounded down to three digits, and four more points evenly on a log scale down to a tenth of it. The lower bound cannot be known before the sweep has been fitted, so `fimra run` checks every planned point against both bounds after the sweeps, with the leakage bound of each sweep, and exits non-zero with the report written when a point lies outside. It also refuses an intercept that is a sign fault.

The window is judged by measurement in the cbcm bench, at the corner being run.

| Figure | Bench | Definition | Row |
| --- | --- | --- | --- |
| `charge_margin` | cbcm | −ln(residual / V) / 5, with the residual the largest distance of line A's far end from its rail at the end of each PMOS and each NMOS on time of the five measured periods, at every planned frequency | window_charge, at least 1 |
| `signal_margin` | cbcm | C V f at the lowest planned frequency over ten times the leakage bound of the fit of the bench's own leak-free sweep, every structure of the bench's list | window_signal, at least 1 |

A residual under 1 µV (ngspice's default vntol) is taken as 1 µV, so a charge margin of 2.800 at 1.2 V means that the far end reached its rail to within 1 µV. The bench prints both margins and exits normally, because a refusal inside a bench would be a crash, which signoff does not count as a caught fault. The charge margin is compared with a hand calculation on ideal 100 kΩ switches into the 20 fF case at 40 MHz, where the far end starts each window from the other rail's residual (tests/test_cbcm_runs.py).

The upper bound is conservative. The case of tests/test_window_margin.py is a 20-section ladder of the 2000 µm line as extracted before the ground factor (322.8 fF), whose plan at typ tops out at 17.4 MHz with a conduction time of 1.0046 times 5τ. There ideal switches of resistance R_sw read a charge margin of 1.116, against 1.111 from a hand calculation on the line's slowest mode. Most of the difference is the half edge in which each switch conducts before its gate reaches the on level, which the conduction time leaves out. The MOS bench reads 1.651 at the top of the present line's plan (326.6 fF, 17.3 MHz, 1.0016 times 5τ) in run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache, because the PMOS conducts more freely near the rail than at the half supply that R_sw is taken at. The planner's bound is therefore about 11% conservative in time constants with ideal switches and about 65% with the bench's own.

## Leaky variant

The leaky variant adds a resistor from line A's far end to ground (`rleak` in decks/cbcm.sp). Its value is chosen so that the leakage current is 2% of the signal C V f at the geometric centre f_c of the plan:

R_leak = t_c / (0.02 C), with t_c = T/2 − 2 t_dead − t_edge at f_c

where t_c is the time in a period during which the PMOS holds line A at the supply, counted from the middle of one gate edge to the middle of the next. The leaky sweep uses the leak-free plan. Its C is the slope, which must meet row cbcm_leaky_accuracy (`cbcm_leaky.bound_ratio` at most 1, every structure of the bench's list).

The leak draws V / R_leak from the supply while the PMOS conducts, so its average is (V / R_leak)(1/2 − (2 t_dead + t_edge) f). The intercept of that line is V / (2 R_leak), whatever the edges do, and `fimra run` refuses an intercept outside 1 ± 0.1 of it. Its slope over V is a bias of −(2 t_dead + t_edge) / R_leak in C, which the estimate gives as −0.036 fF on the 50 µm line and −0.459 fF on the 2000 µm line. The dividing method carries the whole leakage and reads high at the low end. Its error is reported and not judged.

## Figures

The figures below are from run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (`fimra run --corner typ`, 12 structures), whose sweeps summary is reports/sweeps-typ.md.

| Figure | Worst | Where |
| --- | --- | --- |
| leak-free slope, bound ratio | 0.296 | 50 µm lines (+0.591%), the switch charge of 0.049 fF |
| leak-free dividing method, bound ratio | 0.298 | 50 µm lines |
| leaky slope, bound ratio | 0.142 | 100 µm comb (−0.285%) |
| leaky dividing method, error | +7.85% | 50 µm lines at 4.78 MHz |
| leaky intercept over V / (2 R_leak) | 1.0048 | 2000 µm lines |
| charge margin | 1.651 | 2000 µm lines at 17.3 MHz (far end 0.31 mV from the rail) |
| signal margin, leak-free | 115.3 | 2000 µm lines |
| signal margin, leaky (not a row) | 1.294 | 50 µm lines |

Against the leak-free slope of the same structure, the leaky slope reads 0.039 fF lower on the 50 µm line and 1.030 fF lower on the 2000 µm line. The estimate above gives −0.036 fF and −0.459 fF, so it accounts for 94% of the shift on the 50 µm line and 45% on the 2000 µm line, and the rest was not traced. Against the charge reference the leaky slope lies between −0.29% and +0.12%. At the top point of the 2000 µm line the leak-free C reads 0.044 fF under its other points, where the far end is still 0.31 mV from its rail. That sweep's intercept is +0.245 ± 0.172 nA, 1.4 standard errors above zero.

| Kind | C' (fF/µm), CBCM slope | C0 (fF), CBCM slope | C0 (fF), ideal switches | C0 (fF), charge reference |
| --- | --- | --- | --- | --- |
| parallel lines, 0.20 / 0.21 µm | 0.16336 ± 0.00002 | 0.093 ± 0.015 | 0.015 ± 0.001 | 0.015 ± 0.001 |
| comb, 10 fingers, a µm of finger | 1.16396 ± 0.00012 | 0.273 ± 0.013 | 0.204 ± 0.001 | 0.204 ± 0.001 |

The hand estimate of C' for the lines is 0.18746 fF/µm (plate 0.00351, fringe 0.07844, coupling 0.10551), and the CBCM slope is 0.871 of it. The comb has no hand estimate.

## Comb

The comb (doc/extraction.md) is swept and fitted as the lines are. Its RC netlist is a tree, and its R_w is the resistance from port A to the tip of A's last finger (6.4 to 97 Ω), so the plan of the comb with 200 µm fingers (233 fF) tops out at 21.7 MHz, against 17.3 MHz for the 2000 µm lines (327 fF, 957 Ω), in plan.csv of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache.

## Planted fault

tests/faults/short_half_period.patch drops R_sw from the planner's τ. Every structure's top point then moves to between 46 and 50 MHz, where the gate rests on for under 1 ns. In the fault run of `.ci/run` on a clean clone at eeae3db, the cbcm bench under the patch printed a charge margin of 0.066 at the top point of the comb with 200 µm fingers (49.7 MHz, real τ 2.6 ns) and 0.087 at that of the 2000 µm line (46.4 MHz, real τ 3.7 ns), and 9 of the bench's 55 margins were under 1, which failed row window_charge. The planner and the `fimra run` check use the same wrong τ, so only the measurement can catch it.
