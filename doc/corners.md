# Corners

A corner sets the MOS models, the supply and the temperature of every bench. fimra/corners.py writes a header for the corner with the kit's `.lib` sections and `.temp`, and each deck includes it. Under `signoff run` the header is signoff's own (`$SIGNOFF_HEADER`), for the corners of the specification.

| Corner | MOS | RES | CAP | VDD (V) | Temperature (°C) | Kit Liberty |
| --- | --- | --- | --- | --- | --- | --- |
| typ | mos_tt | res_typ | cap_typ | 1.20 | 25 | sg13g2_stdcell_typ_1p20V_25C |
| slow | mos_ss | res_wcs | cap_wcs | 1.08 | 125 | sg13g2_stdcell_slow_1p08V_125C |
| fast | mos_ff | res_bcs | cap_bcs | 1.32 | −40 | sg13g2_stdcell_fast_1p32V_m40C |

## What follows the corner

Only the switches and the driver cells follow the corner. At slow and fast the switch pairs, the operating point that gives R_sw and therefore the window plan change, the driver runs and the chain simulate the kit's inverters at the corner's models, supply and temperature and take their thresholds and `max_capacitance` from the corner's Liberty, and every wire stays the typical extraction. Under `signoff run` the Liberty is the one of signoff's corner name, and a corner that the table above does not name is refused. The kit's cornerRES.lib and cornerCAP.lib move the poly resistors and the MIM capacitor and leave a metal wire as it is, and the extraction reads the typical ITF and the typical variant of Magic's tech file. `fimra run --corner slow` therefore reports the same extracted C and R_w and the same charge reference as typ on every structure (8.0833 fF and 23.913 Ω on the 50 µm line in run 20261221-013043_12aa965471_run-workers2-cornerslow-lengths50100200), while the CBCM reading moves with the switches (8.1407 fF against 8.1314 fF at typ on that line). The summary of every run states that only the switches follow the corner. The wire models and factor tests drive the typical extraction from ideal sources, so they read the same at every corner, and signoff runs the `factors` bench once (`no_corners`).

The wire corners are not built yet (signoff/pending: res_cap_corners). Two parts of them stand in the package and are not yet used by any run or bench. fimra/wirecorners.py holds the Metal2 RES corners of the SG13G2 Process Specification, section 2.13 (RSMET2 of 73, 88 and 103 mΩ/sq, DWMET2 of +24, −16 and −56 nm, TC1 of 3500 ppm/K), and the resistance of a drawn line at a corner and temperature (tests/test_wirecorners.py). It refers TC1 to 25 °C, as the architecture's Corners section writes it, while section 1.2 of the specification gives its measurements at 27 °C, which moves R by 0.7% at 25 °C, and the choice is left to the wire corners. fimra/cache.py keys a stage's outputs by its inputs and by the source of every fimra module the stage imports (design review, D26; tests/test_cache.py). Each will redraw both lines with the line width delta of the SG13G2 Process Specification, section 2.13, at fixed pitch, extract them again, and scale only the substrate part by the area capacitance limits of section 2.17.

The sign-off specification holds one corner, typ.
