# Fimra

Fimra models the capacitance and resistance of IHP SG13G2 wires from its own ngspice runs, so that a shuttle team can predict ring-oscillator frequency against wire length before silicon. Structures are drawn with KLayout, extracted with Magic, and measured by a charge-based capacitance measurement (CBCM) bench against charge integration of the same netlist.

## Commands

Set up and run the main job (`fimra run` at the typical corner on the default structure list, structures/metal2.toml):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/fimra run

Set up and run the tests:

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/python -m pytest -q

`fimra run` first fits Magic's Metal2 sidewall rule and the factor on its capacitances to the substrate to the project's field solution of the corner's printed cross-section (doc/field.md, doc/corners.md) and writes the calibrated tech file into the run's work folder. It then draws every structure of the list (parallel lines and the comb), extracts it with the calibrated tech and once more with the kit's own tech for the report, and plans five clock frequencies for each structure inside its validity window (doc/sweeps.md). It runs the CBCM bench at those frequencies leak-free and with the leaky variant, the same bench with ideal switches at the middle frequency, the charge-integration reference, and the step check at the lowest and highest planned frequency. It fits C', C0 and R' of the lines at the run's wire corner and, at slow and fast, extracts the lines again as the consistent cross-section that shares the run's CAP corner (corners.csv, doc/corners.md). It then takes the Elmore, D2M and pi models of line A from each RC netlist, plays them back in ngspice against the full netlist, and tests the 0.38, 0.5 and 0.69 RC factors (doc/wire-models.md). Last it runs the driver cells (the kit's inverters sg13g2_inv_1 and sg13g2_inv_4 by default) on lumped loads, bare and with an identical receiving cell, takes R_dr, C_int and the receiving cell's load C_L from those runs, checks C_L on a lumped stage between the two lightest loads, and simulates a chain of each cell on every parallel-lines structure of the list whose load stays inside the cell's `max_capacitance`, on the full RC netlists and on both pi models, at the thresholds of the kit's Liberty of the corner (doc/stage.md). It writes the SPEF of each chain's wires, times the chain with OpenSTA (the machine's `sta`) on the kit's Liberty, and compares every stage and the whole chain with the ngspice chain, and it runs the same chain with the cells that Magic extracts from the kit's layouts as a report (doc/chain.md). Last it closes eleven stages of each cell on each of those wires into a ring, compares the period with OpenSTA, fits the stage delay against length and judges it at each unseen length, and runs the same rings on the kit's Magic rule and with the extracted cells as bands for the silicon comparison (doc/ring.md). It prints a line with the time as each stage starts and ends, and at the end the summary and the name of its run folder.

It exits non-zero, with the report written, when a simulation or an extraction check fails, when a structure misses a row of the sampled benches (see below), when a planned point lies outside the window once the leakage is known, when a fitted intercept is more than three standard errors below zero, when a leaky intercept lies outside 1 ± 0.1 of V / (2 R_leak), when the lines' C' lies outside 1 ± 0.35 of the hand estimate, when that comparison cannot be made because a line cross-section has fewer than three lengths, when the stage model misses the load check of C_L by more than 1%, or when an RC factor misses its bound on a line. A wire model that misses its bound on a structure, and a stage model or pi playback that misses its bound on a cell and structure, is not written for it, and the summary names it under "Models left out" with its error, while the run goes on. Each part of the report is written as soon as its stages finish: the extraction and sweep files after the step check, the wire-model files after the factor tests, and the stage files after the chain. A run that stops on an error keeps those files and writes summary.md with the stages that finished, the stage that raised, the files kept and the whole error (a simulation's deck and the end of its log), and prints one line naming that stage and the report. Ctrl-C stops the simulator processes, writes the same summary without an error and prints one line. A list that leaves a driver cell without a structure to drive is named in a note before the first stage, and that cell then has driver runs and no chain.

Under signoff the `cbcm`, `cbcm_step` and `cbcm_leaky` benches run the fixed sample structures/signoff.toml (parallel lines of 50, 500 and 2000 µm and combs of 10, 50 and 200 µm) at typ, slow and fast, so CI judges their rows on those six structures only. `fimra run` judges every structure of its list with the bounds of the same rows, which it reads from signoff/fimra.toml and the locked limits it includes: CBCM and leaky CBCM accuracy, overlap, replica ratio, charge margin, signal margin and step ratio. The summary and sampled_rows.csv give the least or greatest value of each row over the list with its structure, and a miss fails the run after the report is written, naming the row, the structure, the figure and its value. A release needs a main job with no miss on the whole list (structures/metal2.toml) at typ, slow and fast.

The switches, the driver cells and the wires follow the corner. `--corner slow` or `fast` sets the MOS models, the supply and the temperature of the benches, and the wire corner of the corner table (doc/corners.md): R_w takes the RES corner's sheet resistance and printed width at the corner's temperature, and C is extracted with the sidewall rule calibrated on the CAP corner's printed cross-section in the changed layer stack. The summary says which corners the wires took. The driver runs and the chain read the kit's Liberty of the corner (typ, slow and fast have one each).

`--cache FOLDER` keeps each calibration and extraction in FOLDER, keyed by its inputs and by the source of the fimra modules that build it, and takes it from there on a later run with the same inputs (doc/corners.md). Without it every run builds its own. The benches take the same option, and signoff/fimra.toml points them at build/cache.

A structure drawn narrower or closer than the kit's minimum width or space of its layer (0.20 and 0.21 µm for Metal2, rules Mn.a and Mn.b of the kit's rule values) is drawn as asked with a warning that names it, and the warning is repeated in the summary. structures/metal2_width_delta.toml draws such lines on purpose. The summary also names every structure whose width or space lies outside the range that the sidewall rule was fitted on (0.20 µm lines at spaces from 0.21 to 2.5 µm), because row extraction_field does not cover its capacitance or its total_field_ratio.

| Option | Meaning | Accepted |
| --- | --- | --- |
| `--corner typ` | corner of doc/corners.md | typ, slow, fast |
| `--structures FILE` | structure list in TOML (structures/metal2.toml beside the package by default) | an existing file |
| `--plan FILE` | calibration plan in TOML (structures/field.toml by default) | an existing file |
| `--lengths L ...` | every kind of the list at these lengths in µm, in place of the list's own | positive, on the 0.001 µm drawing grid, none twice |
| `--edge NS` | clock edge in ns (4 by default) | 0.1 to 100 |
| `--switch WN,WP` | NMOS and PMOS switch widths in µm (0.15,0.3 by default) | each at least the kit's least width of its lv model (`wmin`, 0.15 µm) |
| `--workers N` | simulator processes; by default one a core, at most one for every 2 GB of memory | 1 up to that default |
| `--cells CELL ...` | driver cells (sg13g2_inv_1 sg13g2_inv_4 by default) | inverters of the kit's Liberty of the corner and of its cell netlist, none twice |
| `--cache FOLDER` | cache of calibrations and extractions (none by default) | a folder that can be made or written |

Every option is checked when it is read, and a value outside its range is refused with a message that names the option. A plan whose sweep or step check would pass the simulator session's limit of 1,000,000 points a transient is refused before it is simulated, with the structure, the frequency and the clock edge. Errors of the project's own (a garbled or missing list, an unknown layer, an unset `PDK_ROOT`, a folder that cannot be written, a failed simulation) print one line and exit non-zero.

`fimra field` solves the field reference, fits and checks the sidewall rule and the ground factor, and compares every structure of the calibration plan, extracted with the calibrated and with the kit's tech, against the field solution. `--corner slow` or `fast` does the same on the cross-section and layer stack of that corner's CAP corner (doc/corners.md). It writes summary.md, area.csv and field_metal2.csv into its run folder.

Scripts can make a structure in one call, for example `fimra.layout.make_structure("parallel_lines", "Metal2", 0.2, 0.21, 300)`.

`fimra speed` measures the load time that the simulator session saves a point against one `ngspice -b` process a point, on one CBCM sweep of the committed 100 µm ladder case by default (doc/session.md). It writes speed.csv and summary.md into its run folder.

## Run folder

Each run writes build/report/RUN/, where RUN is the date and time, the commit of fimra's own checkout (with `-dirty` for uncommitted changes, or the package version, such as v0.1.0, where fimra is not a git checkout) and the command. Every run works in a folder of its own, build/work/RUN/, so two runs can share a checkout. It holds the corner headers (headers/), the calibration (field/, with the calibrated tech under field/tech/ and the kit-rule extractions under field/extract/kit/), the drawn structures (structures/), the extractions (extract/NAME) and the simulator folders (runs/wN). A second run started in the same second gets the suffix -2.

reports/ holds the short summaries of the runs that the documents cite, each named in its first line: the summary.md of a `fimra run` (cbcm-typ.md) and of a `fimra field` at each corner (extraction-typ.md, extraction-slow.md, extraction-fast.md), and the sweeps.md, wire-models.md and stage.md of a `fimra run` (sweeps-typ.md, wire-models-typ.md, stage-typ.md). corners.md is written by `python -m fimra.reports.corners RUN_FOLDER ...` from the corners.csv of the main job's runs at the three corners, and names the run of each row. No run writes into reports/. A summary is taken into it with cp from the run folder, for example `cp build/report/RUN/stage.md reports/stage-typ.md`, when the documents take up that run's figures.

| File | Contents |
| --- | --- |
| summary.md | every table below, with the corner, the switch pair and the clock, the notes (warnings, structures outside the calibrated range, checks not made) and the wall time of each stage |
| sweeps.md | the short summary of the sweeps: C, leakage and errors a structure, C' and C0 a cross-section (reports/sweeps-typ.md is this file of the run that the documents cite) |
| extraction.csv | one row a structure |
| plan.csv | one row a structure: the window plan |
| cbcm.csv | one row a structure: the leak-free sweep |
| fit.csv | one row a structure and variant (leak-free, leaky): the frequency fit |
| intercept.csv | one row a structure: the leak-free intercept fitted again without the top point, and with the lowest point at its capped-step reading |
| leaky.csv | one row a structure: the leaky variant |
| sweep.csv | one row a sweep point of either variant |
| cbcm_step.csv | one row a checked structure and frequency |
| length_fit.csv | one row a drawn cross-section (kind, layer, width, space) and capacitance, for cross-sections with three lengths or more |
| sampled_rows.csv | one row a side of each row of the sampled benches: the least or greatest value over the list, its structure, the count of structures judged and the verdict |
| corners.csv | one row a line cross-section with three lengths or more at the run's wire corner, and at the consistent cross-section that shares its CAP corner: C' and C0 of the RC netlists and of the CBCM, and R' (doc/corners.md) |
| error_NAME_slope.png, error_NAME_dividing.png | histograms of the error against the charge reference a structure and method, leak-free and leaky |
| current_frequency_KIND.png, capacitance_length_KIND.png | current against frequency with the fitted lines, and C against length with the fit |
| wire-models.md | the short summary of the wire models and factor tests (reports/wire-models-typ.md likewise) |
| wire_models.csv, moments.csv, factors.csv | the models a structure, m1 and m2 at every node of line A, and every factor and model comparison with ngspice, with the reason of each one that is not judged (doc/wire-models.md) |
| models/NAME_driving_pi.spice, models/NAME_transfer_pi.spice | the pi models that met their bound, as subcircuits with the ports of the RC netlist, headed by comment lines naming the run, the corner, the structure and the model's worst bound ratio and error on it |
| wire_error_NAME.png | histogram of the error of each judged factor and model a structure |
| stage.md | the short summary of the driver cells and the stage delay (reports/stage-typ.md likewise) |
| drivers.csv, brackets.csv, pins.csv, load_check.csv, cell_check.csv | the driver runs with C_L at each load, R_dr and C_int a pair of neighbouring loads, C_L, C_out and C_half against the Liberty, the load check of C_L, and the cell check (doc/stage.md) |
| chain.csv, slews.csv, stage_models.csv | every figure of every compared stage, the delays and slews of every chain, and the stage models that met their bound with the input slews and Liberty thresholds they were measured at |
| stage_error_STRUCTURE_FIGURE.png | histogram of the error of each judged figure of the chain a structure |
| chain.md | the short summary of OpenSTA against the ngspice chain and of the extracted cells (reports/chain-typ.md likewise) |
| sta.csv | every OpenSTA stage and chain delay against the ngspice chain, for both calculators and analyses (doc/chain.md) |
| spef/CELL_STRUCTURE.spef | the SPEF of each chain that met the limit |
| cell_charge.csv, extracted_chain.csv | the input charge of the kit's and the extracted cells, and the chain of extracted cells against the chain of the kit's netlists |
| chain_delay_CELL.png | the mean compared-stage delay against wire length, ngspice and OpenSTA |
| ring.md | the short summary of the ring oscillators, their period against OpenSTA, the prediction against length and the bands of the kit's rule and of the extracted cells (reports/ring-typ.md likewise) |
| ring.csv, ring_period.csv, prediction.csv | every ring with its fitted curve, local slope and bands, every period against OpenSTA, and every unseen length against the fit (doc/ring.md) |
| ring_frequency_CELL.png | ring frequency against wire length with both bands |

Capacitances are in fF, resistances in Ω and times in ps unless the column says otherwise. Every CSV file has LF line ends.

| Column of extraction.csv | Meaning |
| --- | --- |
| c_sub_ff, c_ab_ff, c_b_sub_ff | line A to substrate, line A to line B, line B to substrate, from Magic's C-only netlist with the calibrated tech |
| c_total_ff, c_per_um_ff | all capacitance of line A in the RC netlist, and that over the length |
| c_sub_kit_ff, c_ab_kit_ff | line A to substrate and to line B with the kit's own tech, never simulated |
| c_sub_field_ff, c_ab_field_ff | the same from the field solution of the printed cross-section times the length (parallel lines only; a comb reads nan) |
| total_field_ratio | c_total_ff over the field solution's total of line A |
| r_w_ohm, r_drawn_ohm | end-to-end resistance of line A over the printed width (used in the RC netlist), and Magic's figure for the drawn width |
| r_target_ohm | RSMET2 times the squares of the printed width, along line A or, for a comb, along the spine to the last finger and out to its tip |
| c_ratio, r_ratio | the two above over their references (limits 1 ± 0.01 and 1 ± 0.10) |
| m1_ps, m1_ratio | far-end first moment, and that over R_w C / 2 (for a comb, over the hand Elmore estimate of its tree), limit 1 ± 0.01 |
| t50_ps, t50_ratio | far-end 50% step delay, and that over 0.377 R_w C (limit 1 ± 0.01; a comb reads nan, because a tree has no closed form) |

| Column of plan.csv | Meaning |
| --- | --- |
| r_switch_ohm, r_w_ohm, c_ff, tau_ns | R_sw at the corner, R_w and C of the RC netlist, and τ = R_sw C + R_w C / 2 |
| frequencies_mhz | the five planned frequencies |
| top_over_5tau | the conduction time at the top frequency over 5τ (at least 1) |

| Column of cbcm.csv | Meaning |
| --- | --- |
| c_ff, c_error_ff | CBCM capacitance of line A from the slope of the current against frequency, and its standard error |
| c_ref_ff | charge-integration reference |
| c_netlist_ff, ref_deviation_pct | the RC netlist's own total, and how far c_ref_ff lies from it (limit 0.01%) |
| error_pct, bound_ratio | c_ff against c_ref_ff, in percent and over max(2%, 0.05 fF) |
| worst_point_ratio | the largest bound ratio of the dividing method over the sweep |
| middle_hz, c_middle_ff | the middle frequency, and the dividing method's C there |
| c_ideal_ff | the same bench with ideal switches at the middle frequency |
| switch_charge_ff | c_middle_ff less c_ideal_ff, the charge the MOS switches leave on line A |
| replica_ratio | replica pair from its own current at the middle frequency over the hand calculation from the process specification |
| overlap_ps | the largest time a period in which both devices of a pair conduct |
| charge_margin | the smallest −ln(residual / V) / 5 of the far end over the sweep |

| Column of fit.csv | Meaning |
| --- | --- |
| lowest_hz, highest_hz | ends of the plan |
| c_ff, c_error_ff | slope over V and its standard error |
| leakage_na, leakage_error_na | intercept and its standard error |
| leakage_bound_na | max(intercept, 0) plus two standard errors |
| signal_margin | C V f at the lowest frequency over ten times the leakage bound |

| Column of intercept.csv | Meaning |
| --- | --- |
| leakage_na, leakage_errors | intercept of the leak-free fit, and that over its standard error |
| without_top_na, without_top_errors | the same fit without the top planned point |
| capped_low_na, capped_low_errors | the same fit with the lowest point's current moved by the step check's capped-step reading (nan where the step check did not run at that frequency) |

| Column of leaky.csv | Meaning |
| --- | --- |
| r_leak_mohm | the resistor from line A's far end to ground |
| c_ff, error_pct, bound_ratio | slope C and its error against c_ref_ff |
| intercept_na, intercept_hand_na, intercept_ratio | fitted intercept, V / (2 R_leak), and their ratio |
| dividing_low_pct, dividing_high_pct | the dividing method's error at the lowest and highest frequency |

| Column of sweep.csv | Meaning |
| --- | --- |
| current_na, residual_na | I_meas − I_replica, and its residual from the fitted line |
| c_dividing_ff, dividing_error_pct | I / (V f) and its error against the charge reference |
| far_residual_mv, charge_margin | the far end's worst distance from its rail at the end of an on time, and the margin from it |

| Column of cbcm_step.csv | Meaning |
| --- | --- |
| c_ff, c_capped_ff | CBCM capacitance with the free step and with the step capped at 0.05 ns |
| step_ratio | their difference over a tenth of max(2%, 0.05 fF) of the capped one |
| c_replica_ff | replica pair with the free step, at that frequency |

| Column of length_fit.csv | Meaning |
| --- | --- |
| kind, layer, width_um, space_um | the drawn cross-section |
| capacitance | what is fitted: `cbcm` (c_ff), `cbcm dividing, middle point` (c_middle_ff), `ideal switches` (c_ideal_ff), `charge reference` (c_ref_ff) or `cbcm, leaky` (the leaky slope) |
| c_per_um_ff, c_per_um_error_ff | slope C' and its standard error |
| c0_ff, c0_error_ff | intercept C0 and its standard error |
| hand_ratio | c_per_um_ff over the hand estimate from the layer stack (parallel lines only) |

| Column of field_metal2.csv (`fimra field`) | Meaning |
| --- | --- |
| role | `fit` (a fitted space), `unseen` (judged by row extraction_field) or `report` (wider lines and spaces past the fit) |
| c_sub_kit_ff, c_ab_kit_ff | line A to substrate and to line B with the kit's tech |
| c_sub_ff, c_ab_ff | the same with the calibrated tech |
| c_sub_field_ff, c_ab_field_ff | ground part and coupling of the field solution of the printed cross-section, times the length |
| kit_sub_ratio, kit_ab_ratio, sub_ratio | kit and calibrated figures over the field solution |
| ab_error_pct, total_error_pct | calibrated coupling and total of line A against the field solution |
| total_drawn_field_ff | the field solution's total of line A at the drawn width (minimum-width rows only) |

## Sign-off

`signoff run signoff/fimra.toml` runs the benches (`fimra bench cbcm`, `cbcm_step`, `cbcm_leaky`, `field`, `factors`, `chain` and `ring`) and the planted faults, and judges the figures against the specification. It is the project's sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off. Items that are not met yet stand in signoff/pending with their reasons. The `factors` and `chain` benches read that list from the working folder, so they are run from the project's root, as signoff runs them, and each reads the rows of signoff's corner. Every bench builds its wires at the wire corner of signoff's corner (doc/corners.md). The CBCM family judges the fixed sample at three corners, so a release also needs a clean main job on the whole list at typ, slow and fast (see `fimra run` above). `.ci/run` installs the package, runs the tests and the whole sign-off, and prints that list.

## Tools

| Tool | Use |
| --- | --- |
| Python 3.11 to 3.13 | the package and its tests, which were run on 3.11.7 and 3.13.5 |
| KLayout 0.30 (Python module `klayout`, held to the 0.30 series) | drawing the structures |
| Magic 8.3 | extraction with a copy of the kit's Magic files whose Metal2 sidewall rule is calibrated |
| NumPy and SciPy | the field solver (sparse LU) and the fits |
| Matplotlib | the histograms and plots of a run |
| ngspice 45 and libngspice | every simulation |
| OpenSTA 3.1 (`sta`) | the static timing of each chain on the kit's Liberty and the project's SPEF |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, standard-cell SPICE netlists, layouts and Liberty, Magic's extraction rules and the typical ITF stack |
| `signoff` | the project's sign-off |

The method and its figures are described in doc/, the project's reference manual, and doc/design_review.rst is its design review table: each finding with its failing case, its severity, its fix and the test or run that covers it.
