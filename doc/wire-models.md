# Wire models

The wire models describe line A of each structure as a driver sees it and as its load sees it. They are taken from the extracted RC netlist with line A driven at its near end (port A) and every node of line B held at ground, so the coupling to B counts as capacitance to ground, as in the extraction check. fimra/netlist.py solves the moments at every node of line A from the modified nodal equations, and the admittance moments at A from the same solution. A source resistance in front of A and a load on A_far are added to the network as elements when a model is played back.

| Model | Definition | Judged against ngspice on the full RC netlist |
| --- | --- | --- |
| Elmore | −m1 at A_far | the far end's first moment, the integral of (v_source − v_far) / V |
| D2M | ln 2 · m1² / √m2 at A_far | the far-end 50% delay |
| driving-point pi | C_near = y2² / y3, R = −y3² / y2³, C_far = y1 − C_near, from y1, y2, y3 of the admittance at A (O'Brien and Savarino) | the near-end 50% delay |
| transfer-moment pi | C_w / 2 at each end and R = 2 · Elmore / C_w | the far-end 50% delay |

Moments are signed as Taylor coefficients of the transfer function, so m1 is negative and m2 positive. On a uniform line the driving-point pi is 5 C_w / 6 at A, 12 R_w / 25 and C_w / 6 at A_far, and the transfer-moment pi is C_w / 2, R_w, C_w / 2. The transfer-moment pi keeps the far end's first moment at any source resistance and load only where R equals R_w, which holds for the lines. A comb's line A is a tree whose R is 2 · Elmore / C_w (7.0 Ω against an end-to-end 25.5 Ω for 50 µm fingers), so behind a load its far end reads early (−17.5% on those fingers behind R_w with 20 fF, inside the 2 ps floor). Both figures are from wire_models.csv and factors.csv of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache.

The driving-point pi is judged at A only, because it keeps what the driver sees and not the far end. Its far-end delay is printed in factors.csv and not judged. Behind the ideal step the source drives A itself, so both near-end delays are zero and that comparison cannot fail. It is printed with its reason and not judged, and the near end is judged behind R_w and 10 R_w. It read 85% early with the ideal step at A, 29% early behind R_w and 4.4% early behind 10 R_w on the 2000 µm line (run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache), which agrees with the second review's case 1 (doc/design_review.rst).

Both pi models are written as subcircuits with the ports of the RC netlist (A, A_far, B, sub). Each capacitor goes to sub, and B is left open inside, because the bench holds B at ground and its coupling is already in the capacitors. Comment lines above `.subckt` name the run folder, the corner, the structure (kind, layer, width, space and length) and the model's worst judged comparison on that structure, with its bound ratio, error and set-up. Elmore and D2M are figures and are written into wire_models.csv.

## Factor tests

Each factor of "RC delay of on-chip wires" (Distributed RC delay and the square law) is tested against ngspice on line A of every parallel-lines structure with an ideal step.

| Row | Figure of the `factors` bench | Factor | Measured by ngspice | Set-up |
| --- | --- | --- | --- | --- |
| factor_038 | bound_ratio_038 | 0.38 R_w C_w | far-end 50% delay | step at A |
| factor_050 | bound_ratio_050 | 0.5 R_w C_w | far-end first moment | step at A |
| factor_069 | bound_ratio_069 | 0.69 (R_s + R_w / 2) C_w | far-end 50% delay | step through R_s = 100 R_w |

R_w is the end-to-end resistance of line A and C_w its whole capacitance. Each bound ratio is the error over the larger of 5% of the ngspice figure and 2 ps, and must be at most 1. A judged comparison whose error is not a finite number stops the run. A comb's line A is a tree, for which the factors do not hold (0.38 R_w C_w read 327% over ngspice on 200 µm fingers in run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache), so its factor figures are printed in factors.csv and not judged.

## Playback

fimra/wiremodel.py holds the models and fimra/factors.py the runs and comparisons. The `factors` bench plays back every model behind source resistances of 0, R_w and 10 R_w, each with a load of 0 and of 20 fF on A_far, and compares it with the full RC netlist at the same point. Row wire_playback bounds each comparison by the larger of 5% and 2 ps. decks/wire_step.sp holds the RC netlist with B joined to its port, and both pi subcircuits, each behind its own source element and load. One deck is loaded for the ideal step at A (a zero-volt source) and one for the source resistor, and the resistor and loads are then changed with `alter` in that session.

Each transient is set from the exact step response of the full network at that point. The source ramps in a thousandth of the fastest 50% delay, the largest step is a fiftieth of it, and the run stops after 40 of the slowest time constants. The first moment is the integral of a controlled source that carries v_source − v_far, so it does not depend on the ramp. On the 20-section ladder of the 2000 µm line the simulated far-end delay agreed with the exact response within 2e-5 and the integral with Elmore within 3e-6 (tests/test_factors.py).

A model that misses its bound at any point of a structure is not written for that structure, and `fimra run` names it under "Models left out" in its summary. Such a model stands in signoff/pending as `fimra-miss:MODEL/STRUCTURE/CORNER` with its error at that corner. The bench builds its wires at the wire corner of signoff's corner and reads the rows of that corner only. It prints no playback figure for a listed model and structure, and it fails when a listed one meets its bound, so that its row is removed.

## Results

Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (`fimra run --corner typ`, 12 structures), whose wire-models.md is reports/wire-models-typ.md with every structure, gave these worst bound ratios.

| Row | Worst bound ratio | Set by |
| --- | --- | --- |
| factor_038 | 0.067 | 2000 µm, +0.33% |
| factor_050 | below 0.001 | every length within 0.001% |
| factor_069 | 0.106 | −0.53% at every length from 100 µm up |
| wire_playback | 0.74 | transfer-moment pi of the comb with 200 µm fingers behind R_w with 20 fF, −7.0% |

Six models missed and were left out, and each stands in signoff/pending at typ.

| Model | Structure | Worst error | Cause |
| --- | --- | --- | --- |
| driving-point pi | lines of 300, 500, 1000, 2000 µm | near end +34% behind R_w, up to +56% with 20 fF | the three admittance moments fix the near end behind a source much larger than R_w, and not the fast first part of the rise behind R_w |
| transfer-moment pi | lines of 1000, 2000 µm | far end −8.5% with the step at A | with no source resistance the pi's far end is one pole of R_w C_w / 2, so its 50% delay is 0.347 R_w C_w against the line's 0.377 |

Both misses follow from the models' form. The exact step response of the network and of its pi (fimra/netlist.py) gives the same +34.3% at the near end of the 2000 µm line behind R_w (tests/test_wiremodel.py), and behind 10 R_w the run read +1.6% (factors.csv). Behind the kit's inverters both pis are judged again by row pi_playback (doc/stage.md). There the transfer-moment pi read within 3.9% of the chain at every cell and length, and the driving-point pi's slew at the driver output missed behind sg13g2_inv_4 from 500 µm (stage.md of the same run).

## Files

| File of the run folder | Contents |
| --- | --- |
| wire-models.md | worst error a structure and figure, worst of each figure, models left out (copied to reports/wire-models-typ.md) |
| wire_models.csv | one row a structure: R_w, C_w, Elmore, m2, D2M and both pi models, or "left out" |
| moments.csv | m1 and m2 at every node of line A, from A to A_far |
| factors.csv | one row a comparison: figure, quantity, R_s, load, model and ngspice figures, error, bound ratio, whether it is judged, and the reason where it is not |
| models/NAME_driving_pi.spice, models/NAME_transfer_pi.spice | the written pi subcircuits, each headed by its run, corner, structure and worst bound ratio |
| wire_error_NAME.png | histogram of the error of each judged factor and model of one structure |
