# Design review coverage

Each finding of the design review of the Fimra architecture is listed with the test or run that covers it in the project, or with the stage that will cover it. A stage that is not built yet stands in signoff/pending.

| Id | Finding | Covered by |
| --- | --- | --- |
| D1 | schematic cells read 9 to 12% fast against the kit's Liberty | every measured cell is driven by an identical cell (decks/driver.sp) and every compared stage of the ngspice chain by the stage before it, after a shaping stage (decks/chain.sp); the `chain` bench and `fimra run` compare each cell once with the kit's table at its second load, with the table read at the measured input slew, before any stage figure: run 20261221-062654_f164fc442f_run-workers2 read −3.92% (rise) and −1.16% (fall) for sg13g2_inv_1 at 23.4 fF and −5.41% and −2.83% for sg13g2_inv_4 at 93.6 fF (reports/stage-typ.md), against the architecture's "within 2%"; the check is printed and not bounded; the OpenSTA chain and the ring are not built (signoff/pending: sta_chain, ring_oscillator) |
| D2 | the 5τ fault crashed instead of failing on value | the cbcm bench prints `charge_margin` from the far end's residual at the end of every on time, at every planned frequency, and exits normally (row window_charge); the on time excludes the dead times and edges; tests/faults/short_half_period.patch drops R_sw from the planner's τ and the bench read 0.087 at the 2000 µm line's top point (docs/sweeps.md); `fimra run` refuses a plan with a point outside the window, and tests/test_window.py refuses a point just past 5τ and passes one just inside; the bound is conservative, since at the 2000 µm line's top point, where the planner allows 1.0046 times 5τ, ideal switches of R_sw read a charge margin of 1.116 against a hand figure of 1.111 (tests/test_window_margin.py) and the MOS bench reads 1.657 in run 20261221-012553_12aa965471_run-workers2 (docs/sweeps.md) |
| D3 | leak-free intercept is noise of either sign | the leakage bound is max(intercept, 0) plus two standard errors and an intercept below −3 standard errors raises (fimra/fit.py); tests/test_fit.py covers a zero intercept, one just below zero within its error and one past −3 standard errors; the fit bench prints `signal_margin` (row window_signal), and tests/test_window.py fails a leakage just over a tenth of the signal; the measured intercepts are all positive, from a top point that has not quite settled on long lines and a lowest point read high by the free step on short ones, both shown in intercept.csv of every run (run 20261221-012553_12aa965471_run-workers2) and by tests/test_report.py, and the leakage bound contains both (docs/sweeps.md) |
| D4 | sg13g2_inv_1 had two training lengths for two unknowns | R_dr and C_int come from seven lumped loads of the driver runs and no wire length, and row stage_model judges every length each cell drives (`chain` bench, docs/stage.md); in run 20261221-062654_f164fc442f_run-workers2 the model met its bound at every cell and length but sg13g2_inv_4's 2000 µm (D24 below) |
| D5 | one-sided ladders are 5% slow, and fallback checks held by construction | tests/test_extract.py refuses tests/cases/ladder_one_sided_20.spice and passes the symmetric one; every RC netlist is checked for m1 and 50% delay on the result (fimra/extract.py); on the fallback path the capacitance is judged against charge integration by the cbcm bench (row cbcm_accuracy); the `factors` bench judges 0.38 R_w C_w, 0.5 R_w C_w and 0.69 (R_s + R_w / 2) C_w against ngspice on every extracted line with every node of line B at ground (rows factor_038, factor_050, factor_069), and reads at most 0.11 of the bound in run 20261221-012553_12aa965471_run-workers2 (docs/wire-models.md); tests/test_factors.py holds the simulated far-end delay of the 2000 µm ladder to its exact response within 1e-4 and to 0.377 R_w C within 1% |
| D6 | ring stage delay is quadratic in length | ring stage, not built (signoff/pending: ring_oscillator, ring_prediction) |
| D7 | alterparam needs reset, and the 5× session claim cannot hold | tests/test_spice.py holds a session to one circuit load over altered runs and raises on a failed measure after an alter; every sweep changes its clocks with `alter` in one session, and tests/test_cbcm_runs.py holds an altered point to a fresh load; `fimra speed` measures the load time saved a point side by side with one `ngspice -b` process a point on one sweep (docs/session.md) |
| D8 | CI passes 60 minutes once corners, faults and temperatures multiply | the transient step is set by points per edge and per on time (fimra/cbcm.py, tests/test_cbcm.py); the `cbcm_step` bench runs the shortest and the longest structure of each kind again with a 0.05 ns cap at the lowest and highest planned frequency (row cbcm_step); docs/ci-time.md tabulates conditions times benches plus faults times conditions as run counts and measured seconds on 2 cores |
| D9 | the window rows tied the sweeps to three benches at every corner | `charge_margin` is printed by the cbcm bench and `signal_margin` by the fit bench, each at the corner being run, and the short_half_period fault reruns only the cbcm bench (signoff/fimra.toml); the fit bench runs the leak-free sweeps again, because a bench cannot read another's figures under signoff, and docs/ci-time.md counts those runs |
| D10 | libngspice keeps every plot | decks save only the vectors that are read, plots are destroyed once read, and the pool is sized as min(nproc, memory / 2 GB) (tests/test_spice.py) |

## Field reference change

| Id | Finding | Covered by |
| --- | --- | --- |
| D11 | no a / (s + b) rule meets 5% over every width and space up to 5 µm | the fit and row extraction_field cover 0.20 µm lines at drawn spaces from 0.21 to 2.5 µm (structures/field.toml), and the `field` bench judges five unseen spaces between the fitted ones; 0.4 and 0.8 µm lines and spaces of 3.5 and 5 µm are reported against the field solution by `fimra field` (reports/extraction-typ.md), and no model is written for them; tests/test_calibrate.py fits unequal points in both orders and refuses fewer than three spaces |
| D12 | the field reference used the drawn width, 16 nm wider than the typical printed Metal2 line | the field solution is made at the printed width and space at fixed pitch (fimra/calibrate.py, `field_point`), the RC netlist's resistance and the resistance check use RSMET2 over the printed width (fimra/extract.py, tests/test_extract.py), and the drawn-width total and resistance are reported beside (reports/extraction-typ.md, extraction.csv of `fimra run`) |
| D13 | the step check and the corner-free benches added CI time to every fault rerun | the step check is the `cbcm_step` bench (signoff/fimra.toml), which no planted fault reruns; the `field` bench, which extracts the calibration's structures, runs once with `no_corners` and its reason (signoff/fimra.toml); extraction for the CBCM benches is part of those benches; docs/ci-time.md gives the field solves' CPU time and the sign-off's measured times, and the table of conditions, benches and faults |
| D14 | the charge reference's stop ignored the ramp, so Q / V_far read up to 0.85% high | decks/charge.sp stops 40 R_w C after the end of the ramp and divides the charge then by the far end's voltage then; tests/test_cbcm_runs.py holds C_ref to the netlist's own total within 0.01% on the 100 µm ladder case and on the 1000 µm case whose run ended a rounding step short of its measures until the run was made to go one print step past them, and `fimra run` and the cbcm bench refuse a reference outside that limit (tests/test_cbcm.py) |

## Second review

The cases below came from a second reading of the plan and the specification. Each was checked with the shortest simulation that could show it.

| Case | Finding | Run | Status |
| --- | --- | --- | --- |
| 1 | The driving-point pi (5C/6, 0.48 R_w, C/6) cannot stand in for the wire at the far end. | `ngspice -b tests/cases/review_pi_far_end.sp` (ngspice 45, 2026-12-20): R_w = 880 Ω, C = 536 fF behind 1.12 kΩ. The distributed line reached 50% at 602.9 ps, the driving-point pi's far node at 452.6 ps (−25%), and a pi of C/2, R_w, C/2 at 615.3 ps (+2.1%). | holds, worse than stated. The `factors` bench judges the driving-point pi at the near end only and the transfer-moment pi at the far end (row wire_playback). Behind ideal sources the driving-point pi's far end read 85% early with no source resistance and 29% early behind R_w on the 2000 µm line, and the pi was left out at 500 to 2000 µm because its near end read 34 to 47% late behind R_w; the transfer-moment pi was left out at 1000 and 2000 µm, 8.5% early with no source resistance (run 20261221-012553_12aa965471_run-workers2, docs/wire-models.md, signoff/pending: fimra-miss rows). Playback behind a driver cell comes with the driver cells (signoff/pending: pi_playback). |
| 2 | Scaling the typical extraction by the area capacitance does not move the coupling part, which follows the drawn width. | `fimra run --structures structures/metal2_width_delta.toml`, run 20261220-195641_5444af4b1a_run-structuresstructures-metal2_width_delta.toml (extraction.csv, Magic 8.3.629): width and space 0.20/0.21 µm gave 4.026 fF to substrate and 12.127 fF to line B with the calibrated rule (22.767 fF with the kit's); 0.22/0.19 µm gave 4.048 fF and 12.819 fF (+5.7% coupling, 25.613 fF and +12.5% with the kit's rule, +0.5% substrate, R over the printed width from 47.8 to 43.1 Ω); 0.18/0.23 µm gave 4.004 fF and 11.505 fF. | holds; not built yet. Each wire corner is redrawn with the width delta at fixed pitch and extracted again, only the substrate part is scaled by the area limits, and the pairing of R and C extremes is stated (signoff/pending: res_cap_corners). Until then only the switches follow the corner, and the summary of every run says so (docs/corners.md, run 20261221-013043_12aa965471_run-workers2-cornerslow-lengths50100200). The width-delta list now draws its 0.19 µm space and 0.18 µm width with a warning each, and its summary names the two structures that lie outside the calibrated range (run 20261221-013529_12aa965471_run-workers2-structuresstructures-metal2_width_delta.toml). |
| 3 | No row judges the ring prediction curve, and sg13g2_inv_1 has only three lengths for three coefficients. | none needed: a quadratic through three points has no residual and leaves no unseen length. | holds; the 300 µm line is drawn (structures/metal2.toml), so sg13g2_inv_1 drives five lengths; the rest is not built yet. A row for the curve's worst error at unseen lengths for each driver, and a 300 µm line for inv_1 (signoff/pending: ring_prediction). |
| 4 | The next cell's input charge over a full swing overstates the load that it presents before its input's midpoint, so the stage model reads late where C_out is a large part of the load. | run 20261221-031436_af98126c9d_run-workers2 (pins.csv, chain.csv): sg13g2_inv_4 took 12.66 fF over a full swing and 8.17 fF up to its input's midpoint over half the supply (sg13g2_inv_1 3.75 and 2.36 fF). The stage model read +19.8% at 100 µm behind sg13g2_inv_4 and +9.8% behind sg13g2_inv_1, and with the midpoint figure +6.8% and +3.4%. | closed by D22 to D24 below. The model takes C_L, the receiving cell's chain-equivalent load, and in run 20261221-062654_f164fc442f_run-workers2 read −1.13% at sg13g2_inv_1's 100 µm and −2.51% at sg13g2_inv_4's; C_out and C_half are printed in pins.csv and not used. |

## Timing chain change

| Id | Finding | Covered by |
| --- | --- | --- |
| D15 | Magic-extracted kit cells load the chain far more than the Liberty's pin capacitance | the driver runs and the ngspice chain use the kit's SPICE netlists (libs.ref/sg13g2_stdcell/spice in decks/driver.sp and decks/chain.sp); the chain of extracted cells beside it comes with the OpenSTA chain (signoff/pending: sta_chain) |
| D16 | a shaping stage with no wire and an unloaded last cell put two stages off their steady slew | the shaping stage drives the same wire as the compared stages, and two tail stages follow them (chain.stage_lines, tests/test_chain.py); a source cell on a lumped load drives the shaping stage, because an ideal ramp there left the first compared stage's input slew short; the slew at each compared input is printed (stage.md, slews.csv): in run 20261221-062654_f164fc442f_run-workers2 the first compared stage's input slew was within 9.4% of the fifth's (sg13g2_inv_4 at 2000 µm, 389 against 429 ps) and its delay within 1.8%; the Verilog side comes with the OpenSTA chain (signoff/pending: sta_chain) |
| D17 | arnoldi reads 11 to 15% slow on long wires, and prima silently returns the dmp result | the OpenSTA chain, not built (signoff/pending: sta_chain) |
| D18 | one straight line through all lumped loads misses the short wires | seven loads log-spaced from 10 fF to `max_capacitance`, and R_dr and C_int from the bracketing pair (stage.bracket, tests/test_stage.py on a total just inside each end, exactly on an inner load and just outside); row stage_model at every length, none of which the fit sees (`chain` bench); with C_L (D22) the short lengths meet the bound (run 20261221-062654_f164fc442f_run-workers2) |
| D19 | a quadratic on three lengths has no residual, and sg13g2_inv_1 had no three lengths | the 300 µm line is drawn, and sg13g2_inv_1 drives every line of the default list from 50 to 1000 µm, whose load stays inside its 300 fF max_capacitance (165 fF of C_w at 1000 µm); the fit with rotation is the ring's (signoff/pending: ring_prediction) |
| D20 | the driving-point pi puts the load about 7% early behind a strong driver | the chain is played back with the transfer pi to the load and with the driving-point pi judged at the driver output only (row pi_playback); in run 20261221-062654_f164fc442f_run-workers2 the transfer pi read within 3.9% at every cell and length, and the driving-point pi's slew at the driver output missed behind sg13g2_inv_4 from 500 µm (−16.4% at 2000 µm, signoff/pending) |
| D21 | c cannot match 0.38 r c, because the input slew also grows with length | the ring, not built (signoff/pending: ring_prediction) |

## Stage load

| Id | Finding | Failing case | Severity | Fix | Covered by |
| --- | --- | --- | --- | --- | --- |
| D22 | the full-swing input charge makes the stage model read up to +19.8% slow on short wires | sg13g2_inv_4 at 100 µm, +19.8% with C_out = 12.66 fF (run 20261221-031436_af98126c9d_run-workers2) | gate failure on a correct wire: six cells and lengths were left out | C_L = (t_with − t_bare) / (0.69 R_dr) from driver runs that hold the driving cell bare and with a receiving cell (decks/driver.sp, stage.receiving_loads) | row stage_model at every length in the `chain` bench; run 20261221-062654_f164fc442f_run-workers2: C_L 1.777 and 1.560 fF for sg13g2_inv_1 and 6.125 and 5.483 fF for sg13g2_inv_4 (rise, fall, lightest load), and the model within −0.40 to −1.13% for sg13g2_inv_1 and −2.13 to −3.72% for sg13g2_inv_4 up to 1000 µm; tests/test_stage.py holds C_L by hand, on each bracket, on made-up runs of unequal rise and fall C_L in both orders, and the bracket it picks just under, on and just past a load |
| D23 | a capacitor of C_L in place of the receiving cell cannot match it, because C_L is taken on the bracket's slope | the capacitor read −6.8% (rise) and −6.9% (fall) for sg13g2_inv_4 at 10 fF in the design review's probe | a check that fails a correct C_L | the load check runs the driving cell with its receiving cell on the geometric mean of the two lightest loads and holds it to 0.69 R_dr (C_int + L + C_L) within 1% (stage.load_check); `fimra run` and the `chain` bench fail on a miss | run 20261221-062654_f164fc442f_run-workers2 (load_check.csv): +0.004% and +0.028% for sg13g2_inv_1, +0.049% and +0.176% for sg13g2_inv_4; tests/test_stage.py runs it on sg13g2_inv_4 rise, where it passes and the fall's C_L in its place misses |
| D24 | sg13g2_inv_4 at 2000 µm misses the general bound with every load definition | −5.96% on the rise, bound ratio 1.19, −4.10% on the fall (run 20261221-062654_f164fc442f_run-workers2) | one length of one cell left out of the written models | none to the bound, which is not widened; the length stays a listed miss with its measured error and cause | signoff/pending, `fimra-miss:stage/sg13g2_inv_4/pl_m2_w200_s210_l2000`; the `chain` bench prints no stage figure for it and fails if it meets the bound |
