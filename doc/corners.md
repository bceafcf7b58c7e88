# Corners

A corner sets the MOS models, the supply and the temperature of every bench, and the RES and CAP corners of every wire. fimra/corners.py writes a header for the corner with the kit's `.lib` sections and `.temp`, and each deck includes it. Under `signoff run` the header is signoff's own (`$SIGNOFF_HEADER`), and the RES and CAP corners are the ones signoff gives the bench (`$SIGNOFF_RES`, `$SIGNOFF_CAP`), so a bench that is not given both refuses to run.

| Corner | MOS | RES | CAP | VDD (V) | Temperature (°C) | Kit Liberty |
| --- | --- | --- | --- | --- | --- | --- |
| typ | mos_tt | res_typ | cap_typ | 1.20 | 25 | sg13g2_stdcell_typ_1p20V_25C |
| slow | mos_ss | res_wcs | cap_wcs | 1.08 | 125 | sg13g2_stdcell_slow_1p08V_125C |
| fast | mos_ff | res_bcs | cap_bcs | 1.32 | −40 | sg13g2_stdcell_fast_1p32V_m40C |

signoff/fimra.toml signs off every row at all three. The driver runs, the chain and the ring read the kit's Liberty of signoff's corner name, and a name that the table does not hold is refused. The factors bench builds its wires at the wire corner of signoff's corner and reads the rows of signoff/pending of that corner, so the wire models that the main job writes at slow and fast are judged there too (doc/wire-models.md).

## Wire corners

The kit's cornerRES.lib and cornerCAP.lib move the poly resistors and the MIM capacitor and leave a metal wire as it is. A Metal2 wire's corner is therefore built from the minimum and maximum of the SG13G2 Process Specification (fimra/wirecorners.py).

| Wire corner | Printed width against drawn (DWMET2, section 2.13) | RSMET2 (section 2.13) | Metal2 thickness | Heights under Metal2 | Sets |
| --- | --- | --- | --- | --- | --- |
| typ | −16 nm | 88 mΩ/sq | the ITF's | the ITF's | R and C |
| res wcs | −56 nm | 103 mΩ/sq | | | R |
| res bcs | +24 nm | 73 mΩ/sq | | | R |
| cap wcs | +24 nm | | ITF × 88 / 73 | scaled until Metal2 over Metal1 gives 82 aF/µm² (CAMET1/2 maximum, section 2.17) | C |
| cap bcs | −56 nm | | ITF × 88 / 103 | scaled until Metal2 over Metal1 gives 54 aF/µm² (CAMET1/2 minimum, section 2.17) | C |

R_w is the RES corner's RSMET2 over its printed width, at the corner's temperature T as R(25 °C) (1 + TC1 (T − 25)) with TC1 = 3500 ppm/K (TC1RSMET2, section 2.13). Magic counts squares on the drawn width at 88 mΩ/sq, so the RC netlist's resistance is Magic's figure times the corner's sheet resistance over 88 mΩ/sq, times the drawn over the printed width, times the temperature factor. For a 0.20 µm line that is 1.0870 at typ, 2.1946 at slow and 0.5722 at fast. The extraction's resistance check (doc/extraction.md) takes the same sheet resistance, printed width and temperature, because the typical target would refuse every netlist at slow and fast (design review, D25). The corners take RSMET2 as the resistance at 25 °C, although section 1.2 of the specification gives its measurements at 27 °C, which would move R by 0.7%.

At a CAP corner the field reference (doc/field.md) solves the corner's printed cross-section at the drawn pitch, so a wider line has a narrower space. The stack is the ITF's with every height under Metal2 multiplied by one scale, Metal2 made thicker or thinner by the corner's factor and everything above it moved with Metal2's top. The scale starts at the ITF's Metal2-over-Metal1 plate over the target and is corrected until the field's plate is within 0.1% of it. The sidewall rule and the ground factor are fitted on that stack, and the structures are extracted with the tech file written from them. The capacitance does not depend on temperature.

The ITF's own Metal2-over-Metal1 plate reads 72.50 aF/µm², above the specification's target of 68, so the heights shrink less at cap wcs than they grow at cap bcs (scales 0.884 and 1.342 in the runs below). Only Metal2's six capacitances to the substrate are scaled in the tech file. Its overlap to Metal1 and to the layers above stays the kit's typical value at every CAP corner, which no structure of the project draws under or over a line yet (the plate structure of release 2 will).

slow pairs the resistance of the narrowest line with the capacitance of the widest, so its RC product bounds every single cross-section from above, and no line on silicon has it. The two cross-sections that occur on silicon are extracted and reported beside the paired corners: the narrow one (res wcs with cap bcs, a −56 nm line of the thinnest metal) in the fast run and the wide one (res bcs with cap wcs) in the slow run, each at that run's temperature, with the calibration of its CAP corner and the other RES corner. The main job writes both into corners.csv, and reports/corners.md merges the three runs.

## Figures

reports/corners.md gives C', C0 and R' of the Metal2 lines at every corner, each row naming its run, from runs 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache, 20261221-190238_3f25f55e42_run-cornerslow-workers2-cachebuild-cache and 20261221-190239_3f25f55e42_run-cornerfast-workers2-cachebuild-cache of `fimra run --corner CORNER --workers 2 --cache build/cache` on the default list. R' is the hand calculation of the Wire corners section to the five digits printed (0.088 / 0.184 = 0.47826 Ω/µm at typ, 0.103 / 0.144 × 1.35 = 0.96563 at slow and 0.073 / 0.224 × 0.7725 = 0.25175 at fast), and the CBCM's C' lies within 0.05% of the extracted one at every corner. The calibration of each CAP corner is in reports/extraction-typ.md, reports/extraction-slow.md and reports/extraction-fast.md.

| Corner, from `fimra field --corner CORNER` (runs 20261221-134547_1240496177_field-cornerCORNER) | typ | slow (cap wcs) | fast (cap bcs) |
| --- | --- | --- | --- |
| scale of the heights under Metal2 | 1 | 0.8841 | 1.3425 |
| Metal2 over Metal1 in the field (aF/µm²) | 72.50 | 82.01 | 53.97 |
| sidewall rule a (aF/µm), b (µm) | 44.868, 0.160 | 47.917, 0.090 | 46.642, 0.280 |
| ground factor on the kit's six capacitances | 1.0459 | 1.1307 | 0.9223 |
| row extraction_field, worst at the unseen spaces | 2.27% | 2.47% | 3.26% |

| Metal2 0.20 / 0.21 µm lines, runs named above | typ | slow | fast | narrow (res wcs, cap bcs, −40 °C) | wide (res bcs, cap wcs, 125 °C) |
| --- | --- | --- | --- | --- | --- |
| C' of the RC netlists (fF/µm) | 0.16331 | 0.20534 | 0.13208 | 0.13208 | 0.20534 |
| C0 of the RC netlists (fF) | 0.0148 | 0.0151 | 0.0122 | 0.0122 | 0.0151 |
| R' (Ω/µm) | 0.47826 | 0.96563 | 0.25175 | 0.55255 | 0.43996 |
| R' C' (fs/µm²) | 0.0781 | 0.1983 | 0.0333 | 0.0730 | 0.0903 |

slow's R' C' is 2.54 times typ's and fast's 0.43 times, while the consistent cross-sections lie at 0.93 and 1.16 times typ's, so most of the paired spread comes from putting the narrowest line's resistance with the widest line's capacitance and from the temperatures.

## Cache

Every bench draws, extracts and calibrates what it needs, and signoff runs each bench once a corner and each planted fault once a corner, so the calibration and the extraction keep their results in a cache folder (fimra/wires.py, fimra/cache.py; design review, D26). An entry is keyed by its inputs only:

| Stage | Key |
| --- | --- |
| calibration | the plan's entry, the kit's Magic files (each by name and hash), the ITF, the stack given, the CAP corner, Magic's version, and the source of every fimra module that fimra.calibrate imports |
| extraction | the structure's entry, the calibration's key, the wire corner (RES, CAP, temperature and every figure it puts into a netlist), the kit's Magic files, Magic's version, and the source of every fimra module that fimra.extract and fimra.layout import |

The modules are found from the import graph of the package's source, not listed, so a patch to fimra/tech.py or fimra/extract.py misses and a patch to fimra/cbcm.py hits. An entry is built in a temporary folder beside the others, sealed by a manifest of each file's size and hash, made read-only and renamed into place in one step. An entry whose files do not match its manifest is refused, moved away and built again, and never read. A hit is copied into the run's own folder, so that the run's files stand where they stand without the cache, and each copied extraction is checked again as a new one is.

`--cache FOLDER` names the folder, for `fimra run` and the benches alike. signoff runs a planted fault in a copy of the project under /var/tmp (signoff-XXXXXXXX/PROJECT), while `$SIGNOFF_DIR` stays under the project's build/signoff, so each bench command of signoff/fimra.toml finds the project's build/cache from `$SIGNOFF_DIR` and the clean runs and the fault copies share it. Each bench prints its hits, misses and refused entries on its last line of standard error, and doc/ci-time.md counts them.
