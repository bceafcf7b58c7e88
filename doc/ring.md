# Ring oscillators and the prediction against length

A ring closes eleven stages of one driver cell, each driving line A of one wire's full RC netlist into the next cell, with every node of line B held at ground and the kit's SPICE netlists of the cells (decks/ring.sp, fimra/ring.py). Its frequency against wire length is the project's prediction for silicon, for a drawn ring whose line B is held at ground along its length and whose lines have no metal fill below or above them (doc/extraction.md, Limitations). A drawn ring whose line B is tied only at its near-end port runs faster than the prediction, and more so on longer lines, because line B then follows line A at the far end. The ring runs on every wire that the cell drives in the chain (doc/stage.md), in `fimra run` and in the `ring` bench.

## Simulation

One node of the ring starts from an initial condition and the others are left free, because an odd ring has no rail values that hold. The stop time is a count of cycles, twelve, of the period that 2N times the stage model's delay estimates, and the largest step is a fortieth of the model's smaller edge delay. The period is the mean of five cycles after the first two, read at the node that was started. A ring that does not oscillate, gives fewer cycles than that, or whose measured cycles spread by more than 1% raises, and each measured edge must reach both rails and hold at least 8 points between its slew thresholds. The stage delay is half the period over eleven.

## Against OpenSTA

The chain of the same cell and wire is timed by OpenSTA as in doc/chain.md, with the input transition set to the slews that ngspice shows at a stage input of the ring, and 2N times the mean of its compared stages' rise and fall delays (dmp_ceff_elmore, max analysis) stands against the ring's period. Row ring_period takes the worst error over every cell and wire, to ±10%.

## Prediction

For each cell, the stage delay is fitted as a + bL + cL² by least squares on every length it drives but one, with the standard errors from the residual. The held-out length rotates over the inner lengths, so each fit keeps a residual and each inner length is judged once unseen, to the larger of 5% and 2 ps (fimra/predict.py). Row ring_prediction takes the worst bound ratio over both cells. A cell needs five lengths, so that four remain for three coefficients, and a list that gives it fewer is named in a note of the run and has no prediction. The fit on every length gives the curve and its local slope b + 2cL at each drawn length.

The fitted c is printed against 0.38 r c, with r and c per µm of line A fitted over the drawn lengths. The stage delay grows with the square of length through the wire's own step response and through the input slew, which also grows with length, so c stands above 0.38 r c by that slew term, and no bound is set on it.

## Bands

Two rings are run beside each judged one and not judged. The kit-rule band is the same ring on RC netlists that Magic extracts with the kit's own tech, whose Metal2 sidewall rule reads about 1.8 times the field solution at minimum space (doc/field.md), so it is the figure a team would get from the kit's rule. The extracted-cells band is the ring of the cells that Magic extracts from the kit's layouts (doc/chain.md), on the project's netlists. A kit-rule ring takes the stage model's delays of the calibrated line, which set its stop time, scaled up by the ratio of the two lines' C_w, because the kit's rule reads C_w about 1.64 times the calibrated one on every line of the run below (extraction.csv). In run 20261221-102121_f799865cdc_run-workers2, made before that scaling, the slowest kit-rule ring (sg13g2_inv_1 at 1000 µm) had 1.64 times the period of its calibrated ring, so its stop time of twelve estimated periods held about 7.3 of its own (12 / 1.64), against the 7 that the measure needs.

## Results

Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (`fimra run --corner typ`), whose ring.md is reports/ring-typ.md, gave these figures on the default list.

| Cell | Lengths (µm) | Worst ring_period | Worst unseen length | a (ps) | b (ps/µm) | c (ps/µm²) | c over 0.38 r c |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 100 to 1000 | +3.86% at 200 µm | −0.015%, bound ratio 0.003, at 200 µm | 26.81 | 0.7459 | 3.24e-5 | 1.09 |
| sg13g2_inv_4 | 100 to 2000 | +3.84% at 500 µm | +0.156%, bound ratio 0.031, at 1000 µm | 21.76 | 0.1904 | 3.52e-5 | 1.19 |

OpenSTA reads the ring slow at every length but two of sg13g2_inv_4's (−0.47% at 100 µm, −1.58% at 200 µm). The local slope of the stage delay runs from 0.752 to 0.811 ps/µm for sg13g2_inv_1 and from 0.197 to 0.331 ps/µm for sg13g2_inv_4.

| Cell, length | Ring frequency (MHz) | Kit's Magic rule (MHz) | Extracted cells (MHz) |
| --- | --- | --- | --- |
| sg13g2_inv_1, 100 µm | 446.93 | 303.94 | 429.17 |
| sg13g2_inv_1, 500 µm | 111.45 | 69.819 | 110.29 |
| sg13g2_inv_1, 1000 µm | 56.457 | 34.916 | 56.15 |
| sg13g2_inv_4, 100 µm | 1107.9 | 854.81 | 932.63 |
| sg13g2_inv_4, 500 µm | 361.17 | 238.44 | 338.23 |
| sg13g2_inv_4, 2000 µm | 83.667 | 52.303 | 81.915 |

The kit's rule puts every ring 23 to 38% slower in frequency than the calibrated rule, from its Metal2 coupling. The extracted cells put sg13g2_inv_4's ring 16% slower at 100 µm and 2% at 2000 µm, and sg13g2_inv_1's 4% and under 1%, as their chains did (doc/chain.md).
