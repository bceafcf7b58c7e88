# Fimra

Fimra models the capacitance and resistance of IHP SG13G2 wires from its own ngspice runs, so that a shuttle team can predict ring-oscillator frequency against wire length before silicon. Structures are drawn with KLayout, extracted with Magic, and measured by a charge-based capacitance measurement (CBCM) bench against charge integration of the same netlist.

## Commands

Set up and run the main job (`fimra run` at the typical corner on the default structure list, structures/metal2.toml):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/fimra run

Set up and run the tests:

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/python -m pytest -q

`fimra run` first fits Magic's Metal2 sidewall rule to the project's field solution (docs/field.md) and writes the calibrated tech file under build/field/tech/. It then draws every structure of the list, extracts it with the calibrated tech and once more with the kit's own tech for the report, runs the CBCM bench, the same bench with ideal switches and the charge-integration reference at 10 MHz, and then the step check. It prints the summary and the name of its run folder. It exits non-zero when a simulation or an extraction check fails, or when the free step misses the capped run.

| Option | Meaning |
| --- | --- |
| `--corner typ` | corner of docs/corners (typ, slow, fast) |
| `--structures FILE` | structure list in TOML |
| `--plan FILE` | calibration plan in TOML (structures/field.toml by default) |
| `--lengths L ...` | every kind of the list at these lengths in µm, in place of the list's own |
| `--edge NS` | clock edge in ns (4 by default) |
| `--switch WN,WP` | NMOS and PMOS switch widths in µm (0.15,0.3 by default) |
| `--workers N` | simulator processes; by default one a core, at most one for every 2 GB of memory |

`fimra field` solves the field reference, fits and checks the sidewall rule, and compares every structure of the calibration plan, extracted with the calibrated and with the kit's tech, against the field solution. It writes summary.md, area.csv and field_metal2.csv into its run folder.

Scripts can make a structure in one call, for example `fimra.layout.make_structure("parallel_lines", "Metal2", 0.2, 0.21, 300)`.

## Run folder

Each run writes build/report/RUN/, where RUN is the date and time, the commit (with `-dirty` for uncommitted changes) and the command. Simulator work folders are build/runs/wN, and extractions build/extract/NAME.

| File | Contents |
| --- | --- |
| summary.md | the four tables below, with the corner, the switch pair and the clock |
| extraction.csv | one row a structure |
| cbcm.csv | one row a structure, at 10 MHz |
| cbcm_step.csv | one row a checked structure and frequency |
| length_fit.csv | one row a drawn cross-section (kind, width, space) and capacitance, for cross-sections with three lengths or more |

Capacitances are in fF, resistances in Ω and times in ps unless the column says otherwise.

| Column of extraction.csv | Meaning |
| --- | --- |
| c_sub_ff, c_ab_ff, c_b_sub_ff | line A to substrate, line A to line B, line B to substrate, from Magic's C-only netlist with the calibrated tech |
| c_total_ff, c_per_um_ff | all capacitance of line A in the RC netlist, and that over the length |
| c_sub_kit_ff, c_ab_kit_ff | line A to substrate and to line B with the kit's own tech, never simulated |
| c_sub_field_ff, c_ab_field_ff | the same from the field solution of the printed cross-section times the length |
| total_field_ratio | c_total_ff over the field solution's total of line A |
| r_w_ohm, r_drawn_ohm | end-to-end resistance of line A over the printed width (used in the RC netlist), and Magic's figure for the drawn width |
| r_target_ohm | RSMET2 times the squares of the printed width |
| c_ratio, r_ratio | the two above over their references (limits 1 ± 0.01 and 1 ± 0.10) |
| m1_ps, m1_ratio | far-end first moment, and that over R_w C / 2 (limit 1 ± 0.01) |
| t50_ps, t50_ratio | far-end 50% step delay, and that over 0.377 R_w C (limit 1 ± 0.01) |

| Column of cbcm.csv | Meaning |
| --- | --- |
| c_ff | CBCM capacitance of line A, measurement less replica current over V f |
| c_ideal_ff | the same with ideal switches on the same clocks |
| switch_charge_ff | c_ff less c_ideal_ff, the charge the MOS switches leave on line A |
| c_ref_ff | charge-integration reference |
| c_netlist_ff, ref_deviation_pct | the RC netlist's own total, and how far c_ref_ff lies from it (limit 0.01%) |
| error_pct, bound_ratio | c_ff against c_ref_ff, in percent and over max(2%, 0.05 fF) |
| c_replica_ff, replica_hand_ff, replica_ratio | replica pair from its own current, from the process specification, and their ratio |
| overlap_ps | time a period in which both devices of a pair conduct |

| Column of cbcm_step.csv | Meaning |
| --- | --- |
| c_ff, c_capped_ff | CBCM capacitance with the free step and with the step capped at 0.05 ns |
| step_ratio | their difference over a tenth of max(2%, 0.05 fF) of the capped one |
| c_replica_ff | replica pair with the free step, at that frequency |

| Column of length_fit.csv | Meaning |
| --- | --- |
| kind, width_um, space_um | the drawn cross-section |
| capacitance | what is fitted: `cbcm` (c_ff), `ideal switches` (c_ideal_ff) or `charge reference` (c_ref_ff) |
| c_per_um_ff, c_per_um_error_ff | slope C' and its standard error |
| c0_ff, c0_error_ff | intercept C0 and its standard error |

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

`signoff run signoff/fimra.toml` runs the benches (`fimra bench cbcm`, `fimra bench cbcm_step`, `fimra bench field`) and the planted faults, and judges the figures against the specification. It is the project's sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off. Items that are not met yet stand in signoff/pending with their reasons. `.ci/run` installs the package, runs the tests and the whole sign-off, and prints that list.

## Tools

| Tool | Use |
| --- | --- |
| Python 3.11 | the package and its tests |
| KLayout 0.30 (Python module `klayout`) | drawing the structures |
| Magic 8.3 | extraction with a copy of the kit's Magic files whose Metal2 sidewall rule is calibrated |
| NumPy and SciPy | the field solver (sparse LU) and the fits |
| ngspice 45 and libngspice | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, Magic's extraction rules and the typical ITF stack |
| `signoff` | the project's sign-off |

The method and its figures are described in docs/.
