Design review
=============

The table holds every finding of the design review of the Fimra architecture (D1 to D27 and, from its section on sign-off time and the long-NMOS fault, S1 to S5), every case of the project's own second review (cases 1 to 4) and the project's later cases. Each row gives the case that fails without its fix, its severity, the fix or the reason for none, and the test, sign-off row or run that covers it. The longer explanation of a fix is in the page of its stage, which the fix names. A finding whose stage is not built yet says so and names its row of signoff/pending.

The failing cases of D1 to D27 and S1 to S5 and their figures are those of the design review, each under the finding's own section, from the short simulations and hand calculations made during that review. The figures of the project's own cases and of the coverage come from the project's tests and runs, and each run is named where its figure is given.

Severity is one of three words. High marks a wrong figure that no row or check would catch, or a row or check that cannot fail. Medium marks a figure or check that is wrong but fails or raises where it runs or is caught by another row or test, and a cost that threatens a time or memory limit. Low marks a fault in a report or its wording that changes no judged figure.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 Kit schematic cells against the kit's Liberty
     - sg13g2_inv_1 at typ, driven by a 96.6 ps ramp into 23.4 fF, read 116.0 ps (rise) and 103.6 ps (fall) from the kit's schematic netlist against 127.4 and 117.9 ps in the kit's table, so the chain and ring rows would sit at or past their 10% bound on a correct design.
     - medium
     - Every measured cell is driven by an identical cell and every compared stage by the stage before it, and each cell is compared once with the kit's table at its second load before any stage figure (doc/stage.md). The check is printed and not bounded.
     - Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read −3.92% and −1.16% for sg13g2_inv_1 and −5.41% and −2.83% for sg13g2_inv_4 (rise, fall), so three of the four lie outside the 2% that the Fimra architecture (SPEF and static timing) expects, which signoff/pending holds as cell_check, and tests/test_chain.py::test_cell_check_on_a_grid_point reads the table. Rows chain_stage and chain_total judge OpenSTA on the kit's Liberty against the chain of netlists (+5.51% and +4.16% in the same run), and row ring_period judges the ring against OpenSTA (+3.86% at worst in the same run).
   * - D2 The 5τ fault and the charge margin
     - The first short_half_period patch planned a point above the window on the 2000 µm line, so the window stage refused it, the bench crashed and signoff counted no catch, and a patch that dropped the switch term from τ passed, because the planner and the margin shared the wrong τ.
     - high
     - The cbcm bench measures the far end's residual at the end of every on time and prints charge_margin at every planned frequency, exiting normally, while the refusal of a plan outside the window stays in ``fimra run`` (doc/sweeps.md). The planted patch drops R_sw from the planner's τ, so only the measurement can catch it.
     - Row window_charge, which the fault short_half_period (tests/faults/short_half_period.patch) must fail, with tests/test_window.py::test_point_just_past_five_tau_is_refused, tests/test_cbcm.py::test_window_ends_at_the_end_of_each_on_time and tests/test_window_margin.py::test_charge_margin_of_ideal_switches_against_hand_calculation. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read a least charge margin of 1.651 over the whole list, at the 2000 µm line's top point.
   * - D3 Leakage from a leak-free fit
     - On 100 µm lines with a 1 MHz lowest point the signal is about 32 nA and the leak-free intercept about ±0.03 nA of noise, so a negative intercept gave a signal margin near −110 on a correct design and a positive one about +110 whatever the leakage.
     - high
     - The leakage bound is max(intercept, 0) plus two standard errors, an intercept more than three standard errors below zero raises as a sign fault, and the cbcm bench prints signal_margin from the fit of its own leak-free sweeps (doc/sweeps.md).
     - tests/test_fit.py::test_leak_free_intercept_of_zero_gives_two_errors, tests/test_fit.py::test_intercept_just_below_zero_within_its_error_passes, tests/test_fit.py::test_intercept_past_three_errors_below_zero_raises and tests/test_window.py::test_leakage_just_over_a_tenth_of_the_signal_fails, with row window_signal. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read a least leak-free signal margin of 115.3 over the whole list, on the 2000 µm line.
   * - D4 Training points for sg13g2_inv_1
     - sg13g2_inv_1's max_capacitance of 0.3 pF left it two of the three training lengths (100 and 500 µm) for two unknowns, so the fit had no residual and the rule of three points raised.
     - medium
     - R_dr and C_int are fitted on seven lumped loads of the driver runs from 10 fF to the cell's max_capacitance, and no wire length enters the fit, so every length that a cell drives is judged unseen (doc/stage.md).
     - Row stage_model of the ``chain`` bench, with tests/test_stage.py::test_lumped_loads. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache the model met its bound at every cell and length but sg13g2_inv_4's 2000 µm (D24).
   * - D5 Ladder sections and checks that cannot fail
     - A uniform 20-section ladder with each capacitor at one end of its resistor has a far-end first moment of 0.525 RC and a 50% delay of 0.398 RC, 5% above the distributed line, and on the fallback path a capacitance copied from the C-only run passed its check by construction.
     - high
     - Lines are written as symmetric pi sections, and every RC netlist is checked on the result for its far-end first moment within 1% of R_w C / 2 and its 50% delay within 1% of 0.377 R_w C (doc/extraction.md). The project's netlists are built on the fallback path, so their capacitance is judged against the field solution and the hand estimate instead.
     - tests/test_extract.py::test_one_sided_ladder_case_is_refused, tests/test_extract.py::test_distributed_limits, tests/test_netlist.py::test_one_sided_sections_are_slow, tests/test_cli.py::test_c_per_um_against_the_hand_estimate and row extraction_field. Rows factor_038, factor_050 and factor_069 read at most 0.11 of their bound in run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache.
   * - D6 Ring prediction against length
     - An sg13g2_inv_4 stage with 0.44 Ω/µm and 0.27 fF/µm has a 0.38 r c L² term of about 180 ps at 2000 µm, so a straight line through 100 to 2000 µm left residuals of up to 27% at 100 µm, and it was fitted and judged on the same points.
     - high
     - The stage delay of the ring is fitted as a + bL + cL² on all lengths of a cell but one, each inner length is judged unseen to the larger of 5% and 2 ps, and the local slope is reported at each drawn length (doc/ring.md).
     - Row ring_prediction and tests/test_predict.py. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read a worst bound ratio of 0.031 (sg13g2_inv_4, 1000 µm).
   * - D7 Session alterations and the speed claim
     - alterparam took effect only after reset, which reloads the circuit, so the session saved well under a tenth of a 1.6 to 2.6 s CBCM point and the planned 5× gain could not hold, and a ``.meas ... param`` printed failed on the third run after an alter.
     - medium
     - Points are changed with alter on instances and source vectors, a reset counts as a load, every measure of every run is parsed and a failed one raises, and ``fimra speed`` measures the load time saved a point side by side with one ``ngspice -b`` process a point (doc/session.md).
     - tests/test_spice.py::test_alter_reruns_one_circuit, tests/test_spice.py::test_param_measure_failing_after_alter_raises, tests/test_cbcm_runs.py::test_sweep_point_after_alter_equals_a_fresh_load and tests/test_speed.py::test_one_point_side_by_side. The sweep's wall time over analysis time misses its budget and stands in signoff/pending (sweep_wall_over_analysis).
   * - D8 CI time across corners and faults
     - With the step capped at 0.05 ns a 1 MHz CBCM run took 140,182 points and 12.5 s, so three corners and 21 fault reruns came to about 44 minutes, and the release-2 temperatures to over 100.
     - medium
     - The transient step is set by counts of points per edge and per on time, the ``cbcm_step`` bench runs the shortest and longest structure of each kind again with the capped step, and the CI time is a table of conditions, benches and faults held to 45 minutes on 2 cores (doc/cbcm.md, doc/ci-time.md).
     - tests/test_cbcm.py::test_steps_follow_the_edge_at_low_frequency, tests/test_cbcm.py::test_steps_follow_the_on_time_at_high_frequency, row cbcm_step and the table of doc/ci-time.md.
   * - D9 Where the window rows run
     - window_signal needs the fitted intercept, so a separate window bench reran the 100 sweep runs at each corner (260 core-seconds) and its fault reran them again, while an intercept read from the typ build would judge slow and fast with a typ figure.
     - medium
     - The cbcm bench prints charge_margin at every planned frequency and signal_margin from the fit of its own leak-free sweeps, at the corner being run, and the short_half_period fault reruns the cbcm bench only (doc/sweeps.md, doc/ci-time.md).
     - Rows window_charge and window_signal with the benches and faults of signoff/fimra.toml, whose runs doc/ci-time.md counts. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read least margins of 1.651 and 115.3 over the whole list.
   * - D10 Worker memory
     - libngspice kept every plot, so the CBCM deck grew from 26 MB to 72 MB after one 140,182-point run, and a pool of nproc such workers would pass 24 GB above 11 processors.
     - medium
     - Decks save only the vectors that are read, each plot is destroyed once read, and the pool holds min(nproc, memory / 2 GB) workers (doc/session.md).
     - tests/test_spice.py::test_vectors, tests/test_spice.py::test_save_lines and tests/test_spice.py::test_pool_size.
   * - D11 What the sidewall rule can represent
     - A rule fitted at spaces from 0.21 to 5 µm on 0.20 µm lines missed the field solution by +12.6% at 5 µm and −6.9% at 1.68 µm, and no a / (s + b) did better than about 9%, so row extraction_field could not pass on a correct extraction.
     - medium
     - The fit and the gate cover minimum-width lines at drawn spaces from 0.21 to 2.5 µm, with the unseen spaces between the fitted ones, and wider lines and spaces are reported against the field solution with no model written (doc/field.md).
     - Row extraction_field read 4.32% at the unseen spaces in run 20261220-194954_feb1a6de06_field, where the reported 0.8 µm lines read down to −22.03% in coupling. tests/test_calibrate.py::test_fit_on_unequal_points_in_both_orders and tests/test_calibrate.py::test_plan_refuses hold the fit and its plan.
   * - D12 Printed width against drawn width
     - Metal2 prints 16 nm narrower than drawn at the target, where the pair's field total is 4.8% below the drawn cross-section's and its resistance 8.7% above, so a reference at the drawn width would make every typical C about 5% high and R 8% low with no row to see it.
     - high
     - The field reference solves the printed cross-section at the drawn pitch, and the RC netlist's resistance is RSMET2 over the printed width, with the drawn figures reported beside (doc/field.md, doc/extraction.md).
     - tests/test_field.py::test_printed_lines_keep_the_pitch and tests/test_extract.py::test_magic_extraction_of_100um. Run 20261220-194954_feb1a6de06_field gave 0.1664 fF/µm printed against 0.1748 fF/µm drawn on 0.20 / 0.21 µm lines, and run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache 47.826 Ω against 44.000 Ω on the 100 µm line.
   * - D13 CI time of the new checks
     - With the step check inside the cbcm bench every run added four capped runs at the lowest frequency (about 12.5 s each at 1 MHz) and four at the highest, about 800 core-seconds over three corners and four fault entries, and the field and extraction benches reran at every corner though nothing in them depends on it.
     - medium
     - The step check is the ``cbcm_step`` bench, which no planted fault reruns (doc/cbcm.md). The ``field`` bench follows the CAP corner since the wire corners, and the ``factors`` bench builds at the wire corner of signoff's corner (S5), so both run at every corner, which the CI time table counts (doc/ci-time.md).
     - The benches and faults of signoff/fimra.toml and the table of doc/ci-time.md.
   * - D14 The charge reference's stop time
     - A stop 40 τ from the start of the ramp ended inside the 4 ns ramp on lines up to 1000 µm, where Q / V_far reads about 0.85% high, 85 times the reference's own 0.01% check, so the bench would raise.
     - medium
     - The reference run ends 40 R_w C after the end of the ramp, one print step past its measures, and must equal the netlist's own total within 0.01% (doc/cbcm.md).
     - tests/test_cbcm_runs.py::test_charge_reference_equals_netlist_total, tests/test_cbcm_runs.py::test_charge_reference_where_the_run_ended_short_of_its_measures and tests/test_cbcm.py::test_reference_limit. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache held every structure within 0.00001%.
   * - D15 Extracted cells in the chain
     - sg13g2_inv_4 extracted by Magic took 16.6 fF of input charge against 12.7 fF for the kit's netlist, and its chain ran 19.6% slower at 100 µm, so OpenSTA would read 14 to 22% fast and chain_stage would fail a correct design.
     - medium
     - The driver runs and the ngspice chain use the kit's SPICE netlists, and the chain of cells that Magic extracts from the kit's layouts is run beside as a report, with their input charge and the share that the extracted capacitors carry (doc/chain.md).
     - Rows chain_stage and chain_total on the kit's netlists, and tests/test_cells.py. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read the extracted sg13g2_inv_4 chain 18.74% slower at 100 µm and 2.13% at 2000 µm, with 40% of the input-charge difference on the extracted capacitors.
   * - D16 Ends of the chain
     - A shaping stage that drove the first compared stage directly gave it a 12.5 ps input slew, under the table's least index of 18.6 ps, where OpenSTA's extrapolation read 12% slow, and an unloaded last cell gave 41.5 ps against 35 ps elsewhere.
     - medium
     - A source cell drives a shaping stage on the same wire, two tail stages follow the compared ones, and the slew at every compared input is printed (doc/stage.md). The Verilog netlist starts at the first compared stage's input and ends each compared wire on a cell (doc/chain.md).
     - tests/test_chain.py::test_stage_lines. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache the first compared input's slew lay within 9.4% of the fifth's at worst (sg13g2_inv_4 at 2000 µm, 393.55 against 434.30 ps); tests/test_sta.py::test_netlist_ends_on_the_output_port holds the Verilog's ends.
   * - D17 Delay calculator and analysis
     - With arnoldi the sg13g2_inv_4 chain read +11.6, +11.4 and +15.4% at 500, 1000 and 2000 µm, prima returned the dmp_ceff_elmore figures without a warning, and the max and min analyses differed by about 8 points at 100 and 200 µm.
     - medium
     - dmp_ceff_elmore with the max analysis is judged, and arnoldi and the min analysis are printed beside, and prima is not used (doc/chain.md).
     - Rows chain_stage and chain_total, with the faults spef_cap_unit and long_nmos, and tests/test_sta.py::test_wire_delay_against_elmore. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read arnoldi up to +18.86% and the min analysis down to −10.51% beside the judged +5.51%.
   * - D18 Stage-delay fit on lumped loads
     - One straight line through five loads from 10 fF to 1.2 pF gave 0.69 R_dr = 1.214 ps/fF and C_int = 6.8 fF for sg13g2_inv_4's rise, and the model read 44.0 ps at 100 µm against 40.7 ps from the table, a bound ratio of 1.6.
     - medium
     - Seven log-spaced loads from 10 fF to max_capacitance, and R_dr and C_int from the pair that brackets each judged total load (doc/stage.md).
     - tests/test_stage.py::test_bracket_at_the_ends, tests/test_stage.py::test_bracket_on_an_inner_load, tests/test_stage.py::test_bracket_outside_the_loads and row stage_model. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache sg13g2_inv_4 read −2.50% at 100 µm.
   * - D19 Ring fit points
     - A quadratic on 100, 500 and 2000 µm has no residual, so its standard errors are 0/0 and the fit raises, and sg13g2_inv_1, which drove only 100, 200 and 500 µm, had no three fitted lengths and one unseen.
     - medium
     - The 300 µm line is drawn, sg13g2_inv_1 drives every line from 100 to 1000 µm, and the held-out length rotates over the inner lengths of five or more, so each fit keeps a residual (doc/ring.md).
     - Row ring_prediction, tests/test_predict.py and tests/test_chain.py::test_each_cell_drives_what_its_loads_allow. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache judged sg13g2_inv_1 at three unseen lengths and sg13g2_inv_4 at four.
   * - D20 Pi playback at the load
     - Behind sg13g2_inv_4 at 2000 µm the driving-point pi put the first-moment lag to the load at 129.3 ps against 166.4 ps on the line, and D2M at the load at 506.3 ps against 544.1 ps, about 7% early against a 5% bound.
     - medium
     - The driving-point pi is judged at the driver output only, and the stage delay to the load is played back with the transfer pi of C_w / 2, R_w and C_w / 2 (doc/stage.md, doc/wire-models.md).
     - Row pi_playback and tests/test_chain.py::test_compare_rows. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache the transfer pi read within 3.84%, and the driving-point pi's slew at the driver output behind sg13g2_inv_4 from 500 µm stands in signoff/pending as fimra-miss rows.
   * - D21 The quadratic coefficient
     - The exact quadratic through the probe's ring stages gave c = 3.45e-5 ps/µm², 18% above 0.38 r c = 2.93e-5, while the curve met the chain within 0.1% at 200 and 1000 µm, because the input slew also grows with length.
     - low
     - c is reported against 0.38 r c with the input-slew term named, and no bound is set on it (doc/ring.md).
     - Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read c at 1.09 and 1.19 times 0.38 r c for sg13g2_inv_1 and sg13g2_inv_4, and tests/test_predict.py checks the comparison against a hand calculation.
   * - D22 Load of the next cell
     - sg13g2_inv_4 at 100 µm read 49.0 ps with the full-swing C_out of 12.66 fF against 40.94 ps in the chain (+19.8%), and 43.7 ps (+6.8%) with the charge up to the input's midpoint.
     - medium
     - C_L = (t_with − t_bare) / (0.69 R_dr), from driver runs that hold the driving cell bare and with a receiving cell, and C_out and C_half are printed beside and not used (doc/stage.md).
     - Row stage_model and tests/test_stage.py::test_receiving_loads_by_hand. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache C_L at the lightest load was 1.777 and 1.560 fF for sg13g2_inv_1 and 6.125 and 5.483 fF for sg13g2_inv_4 (rise, fall), and the model read −0.40 to −1.12% for sg13g2_inv_1 and −2.11 to −3.71% for sg13g2_inv_4 up to 1000 µm.
   * - D23 Checking C_L
     - A capacitor of C_L in the receiving cell's place, with the feed unchanged, read −6.8% (rise) and −6.9% (fall) for sg13g2_inv_4 at 10 fF, because C_L is taken on the bracket's slope, which includes the growth of the input slew.
     - medium
     - The load check runs the driving cell with its receiving cell on the geometric mean of the two lightest loads and holds it to 0.69 R_dr (C_int + L + C_L) within 1%, and ``fimra run`` and the ``chain`` bench fail on a miss (doc/stage.md).
     - tests/test_stage.py::test_load_check_by_hand and tests/test_stage.py::test_load_check_against_the_kit, where the other edge's C_L misses. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read +0.004% and +0.028% for sg13g2_inv_1 and +0.049% and +0.176% for sg13g2_inv_4 (rise, fall).
   * - D24 The longest line behind sg13g2_inv_4
     - At 2000 µm on the rise the stage model read 509.45 ps against 539.64 ps in the chain, a bound ratio of 1.12, with every load definition tried.
     - medium
     - None, because the bound is not widened to pass. The lumped sum reads −1.4% against a linear driver's exact step response and the rest comes from the PMOS in its linear region, so the length is left out of the written models (doc/stage.md).
     - signoff/pending rows fimra-miss:stage/sg13g2_inv_4/pl_m2_w200_s210_l2000/typ and /slow, which tests/test_chain.py::test_listed_misses reads. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read −5.95% on the rise (bound ratio 1.19).
   * - D25 Resistance check at the wire corners
     - At slow the netlist carries 0.715 Ω/µm against the typical target of 0.478 Ω/µm (+49.6%) and at fast 0.326 Ω/µm (−31.9%), so the 10% check would refuse every netlist at two of the three corners.
     - medium
     - R_w is RSMET2 of the RES corner over the width printed with that corner's DWMET2, at the corner's temperature by TC1, and the extraction's resistance check takes the same figures (doc/corners.md).
     - tests/test_wires.py::test_extracted_resistance_at_a_res_corner_by_hand, tests/test_wirecorners.py::test_wire_corner_resistance_at_the_temperature_ends_by_hand and tests/test_wirecorners.py::test_wire_corners_put_wcs_above_typ_above_bcs_in_any_order. Every bench extracts at the corner that signoff gives it, at all three corners of signoff/fimra.toml.
   * - D26 What the cache is keyed on
     - At three corners signoff would build the structures about 48 times, a key over the whole package's source misses on all 21 fault reruns, and a key over the GDS and the calibrated tech file needs drawing and calibration before its look-up, so building would still take about 11.6 of the 45 CI minutes.
     - medium
     - The calibration is kept under a key of its plan entry, the kit's Magic files, the ITF, the stack, the CAP corner, Magic's version and the source of every module that fimra.calibrate imports, and each extraction under its structure's entry, the calibration's key, the wire corner and the source of what fimra.extract and fimra.layout import. An entry is sealed by a manifest of sizes and hashes, and a damaged one is refused and built again. Every bench command takes ``--cache``, and signoff/fimra.toml points the clean runs and the fault copies at build/cache of the project (doc/corners.md).
     - tests/test_cache.py::test_patch_to_an_imported_module_misses, tests/test_cache.py::test_patch_to_a_module_not_imported_hits, tests/test_cache.py::test_damaged_entry_is_refused_and_rebuilt, tests/test_wires.py::test_cached_extraction_hit_gives_the_netlists_of_its_miss, tests/test_wires.py::test_truncated_file_in_an_extraction_entry_is_refused_and_rebuilt, tests/test_wires.py::test_a_corner_named_nokit_is_refused_before_anything_is_built, and the hits and misses of the CI time table (doc/ci-time.md).
   * - D27 The interlayer part
     - The measured interlayer part comes from the floating-node separation on the same extracted netlist, so separation_accuracy passes a doubled Metal2-over-Metal1 rule or a plate mapped to ground.
     - high
     - Not built. The Fimra architecture (Capacitance components) holds the extraction's interlayer part on the 500 µm plate structure to the field solution's within 35%, which catches a factor of two and a plate mapped to ground.
     - signoff/pending row component_split.
   * - Case 1 Driving-point pi at the far end
     - Behind 1.12 kΩ a line of R_w = 880 Ω and C = 536 fF reached 50% at its far end at 602.9 ps, the driving-point pi's far node at 452.6 ps (−25%) and a pi of C/2, R_w and C/2 at 615.3 ps (+2.1%), in ``ngspice -b tests/cases/review_pi_far_end.sp``.
     - medium
     - The ``factors`` bench judges the driving-point pi at the near end only and the transfer-moment pi at the far end, and a model that misses on a structure is not written for it (doc/wire-models.md).
     - Row wire_playback and tests/test_factors.py::test_driving_pi_far_end_is_never_judged. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache left out the driving-point pi at 300 to 2000 µm (near end +37.6 to +55.8% behind R_w with 20 fF) and the transfer-moment pi at 1000 and 2000 µm (−8.5% at worst), each a fimra-miss row of signoff/pending.
   * - Case 2 Wire corners by area scaling
     - Scaling the typical extraction by the area capacitance leaves the coupling as it is, though it follows the drawn width, and redrawing the 0.20 / 0.21 µm pair at 0.22 / 0.19 µm moved Magic's coupling by +5.7% and its substrate part by +0.5% in an earlier run of the project.
     - high
     - Each CAP corner's field reference solves the printed cross-section of that corner at the drawn pitch, in the stack with the corner's Metal2 thickness and heights, and the sidewall rule and the ground factor are fitted again on it, so the drawn structures extracted with that tech carry the corner's coupling and substrate parts (doc/corners.md).
     - Row extraction_field at typ, slow and fast, tests/test_wires.py::test_cap_wcs_calibration_through_the_cache and tests/test_wirecorners.py::test_corner_stack_moves_every_height_by_hand.
   * - Case 3 Ring prediction curve
     - No row judged the ring prediction curve, and a quadratic through sg13g2_inv_1's three lengths has no residual and leaves no unseen length.
     - high
     - The 300 µm line is drawn (structures/metal2.toml), so sg13g2_inv_1 drives five lengths, and row ring_prediction judges the curve's worst error at the unseen lengths (doc/ring.md).
     - Row ring_prediction. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read +0.156% at worst (sg13g2_inv_4, 1000 µm).
   * - Case 4 Input charge of the next cell
     - The full-swing input charge of the next cell overstates the load that it presents before its input's midpoint, so the stage model read +19.8% at sg13g2_inv_4's 100 µm and +9.8% at sg13g2_inv_1's in the earlier run that doc/stage.md names.
     - medium
     - Closed by D22 to D24. The model takes C_L, the receiving cell's chain-equivalent load, and prints C_out and C_half beside and unused (doc/stage.md).
     - Row stage_model. In run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache sg13g2_inv_4 took 12.66 fF over a full swing and 8.16 fF up to its input's midpoint (rising input), and the model read −1.12% at sg13g2_inv_1's 100 µm and −2.50% at sg13g2_inv_4's.
   * - Case 5 The planted long NMOS against chain_stage
     - With stage 3's NMOS twice as long in the ngspice chain, the worst judged stage read −8.76% (sg13g2_inv_4, 100 µm, stage 2 fall), inside the 10% of chain_stage, so the row passes a chain one of whose cells is far from the kit's.
     - medium
     - None to the limit, which is the specification's, and none to the patch. Row chain_stage missed it at typ, and once the slow and fast corners entered the sign-off it caught the fault at slow by 0.02%. The fault now names row stage_model (S1, doc/chain.md).
     - The fault long_nmos of signoff/fimra.toml, which row chain_stage caught at slow with −10.02% in the ``.ci/run`` of 1240496 and which now names row stage_model; the correct chain reads +5.51% at worst at typ in run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache.
   * - Case 6 Ground part at the CAP corners
     - With only the sidewall rule fitted, and Magic's capacitances to the substrate scaled by the field's ground part at the corner over the typical one, the fast corner's total read 5.47% under the field at the unseen 2.2 µm space in a first bench run, past the 5% of extraction_field, because Magic's ground part already sits 3 to 6% under the field at typ and the scaled error grew with the space.
     - high
     - At every CAP corner, typ included, the factor on Magic's six Metal2 capacitances to the substrate is fitted by least squares on the relative error of its ground part against the field's at the fitted spaces, and fitted again on each written tech's own output until it moves by no more than 0.1% (doc/field.md).
     - Rows extraction_field and ground_confirm at all three corners, tests/test_calibrate.py::test_ground_confirmation_limit and tests/test_calibrate.py::test_ground_fit_against_a_hand_calculation.
   * - Case 7 Pending misses at one corner
     - The stage model of sg13g2_inv_4 on the 2000 µm line misses at typ and slow and meets its bound at fast, so a pending row without a corner would make the chain bench fail at fast as a listed miss that passes.
     - medium
     - The stage, playback and chain rows of signoff/pending end in the corner they were measured at, and each bench honours the rows of its own corner (doc/chain.md).
     - tests/test_chain.py::test_listed_misses_of_each_corner and tests/test_sta.py::test_listed_misses.
   * - Case 8 Silicon conditions of the prediction
     - doc/ring.md offered the prediction for a drawn ring without saying that line B is grounded along its length and no fill lies near.
     - low
     - doc/ring.md and doc/extraction.md state both.
     - Documents only, no test.
   * - S1 The long-NMOS fault on OpenSTA's row
     - Under tests/faults/long_nmos.patch the chain bench read chain_stage −8.77%, −10.02% and −8.04% at typ, slow and fast against its limit of 10%, so the fault was caught at slow alone and by 0.02 points, while the same runs printed stage_bound_ratio up to 1.42, 2.30 and 1.50.
     - high
     - The fault names spec:stage_model, which judges the same ngspice chain to the larger of 5% and 2 ps, and doc/chain.md gives chain_stage under the patch at each corner beside it.
     - The fault long_nmos of signoff/fimra.toml. In the sign-off of f738cfe row stage_model read 1.795, 2.299 and 1.504 under the patch at typ, slow and fast against 0.742, 0.940 and 0.816 on the clean project, and chain_stage −8.77%, −10.02% and −8.04% (doc/chain.md).
   * - S2 Structures outside the sample
     - With the CBCM family on a fixed sample, a change that made the 1000 µm line read 3% high (bound ratio 1.5) would pass CI, because no sampled bench simulates that line, and ``fimra run`` judged none of the CBCM bound ratio, overlap, replica ratio or measured margins.
     - high
     - ``fimra run`` judges every structure of its list with the bounds of the rows of the cbcm, cbcm_leaky and cbcm_step benches, read from signoff/fimra.toml and the locked limits it includes, and fails after its report on a miss naming the row, the structure and the value (fimra/sample.py). A release needs a clean main job on the whole list at typ, slow and fast (doc/ci-time.md).
     - tests/test_sample.py::test_bound_just_inside_and_just_past, tests/test_sample.py::test_worst_of_two_structures_in_both_orders, tests/test_sample.py::test_non_finite_figure_fails, tests/test_sample.py::test_structure_without_the_figure_fails and tests/test_sample.py::test_sampled_figures_are_the_bench_figures. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache judged all 12 structures of structures/metal2.toml with no miss.
   * - S3 "Every length" in the locked rows
     - cbcm_accuracy, cbcm_leaky_accuracy and window_signal said "every length" while judging 6 of the 12 structures, and the leaky row's worst structures (the 100 µm comb at 0.143 and the 1000 µm line at 0.142) lie outside the sample, whose worst is 0.140.
     - low
     - The locked texts name the bench's list and the fixed sample, and the main job judges the whole list (S2).
     - tests/test_sample.py::test_rows_of_the_project_configuration reads the rows from the locked limits. Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache read the leaky row's worst over the list as 0.142, on the 100 µm comb.
   * - S4 Where the half-period fault's time goes
     - The fault short_half_period took 285, 466 and 507 s against 87, 100 and 118 s for the clean cbcm bench, because without the switch in τ every structure whose 5τ falls under about 20 ps gets a 49.9 MHz top point with a 20 ps conduction time, and the step cap of a fortieth of it gives about 282,000 points a transient.
     - medium
     - The CBCM family runs the fixed sample structures/signoff.toml under signoff, which holds three of the eight such structures of the whole list. The step cap stays as it is, because the cost is what the patch plants (doc/ci-time.md).
     - The table of doc/ci-time.md. In the sign-off of f738cfe the fault took 224, 111 and 210 s at typ, slow and fast (545 s) against 1036 s at 9a03203, run back to back on the same two cores.
   * - S5 The factors bench at slow and fast
     - The factors bench built at the typical wire corner and read the typical misses at every corner, so the wire models that the main job writes at slow and fast were judged by no bench, and made to follow the corner alone it would stop at fast on a typical row that passes there and fail wire_playback at slow on the unlisted driving pi at 200 µm (1.42).
     - high
     - The bench builds at the wire corner of signoff's corner and reads the listed misses of that corner, and it no longer says no_corners (doc/wire-models.md).
     - tests/test_factors.py::test_factor_at_slow_against_its_hand_calculation, tests/test_factors.py::test_factors_bench_at_slow_reads_the_slow_list, tests/test_factors.py::test_factors_bench_at_slow_stops_on_a_slow_row_that_passes and tests/test_factors.py::test_factors_bench_at_fast_stops_on_a_listed_miss_that_passes, with rows factor_038, factor_050, factor_069 and wire_playback at typ, slow and fast, which the sign-off of f738cfe passed with the listed misses of each corner, and the fault lumped_factor, caught there at each corner.
