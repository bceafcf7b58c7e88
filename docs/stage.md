# Driver cells and stage delay

A stage is one inverter of the kit driving line A of a parallel-lines structure into an identical inverter, and its delay runs from the cell's input to the next cell's input. The stage model gives that delay in the Elmore form that "Capacitance and RC delay" takes from IRDS (Wire capacitance pushes up three figures at once), with the factors of "RC delay of on-chip wires" (Distributed RC delay and the square law):

    t = 0.69 R_dr (C_int + C_w + C_out) + 0.38 R_w C_w + 0.69 R_w C_out

| Term | Source |
| --- | --- |
| R_dr, C_int | driver runs of the cell and edge on seven lumped loads, from the two loads that bracket C_w + C_out |
| R_w, C_w | end-to-end resistance and whole capacitance of line A in the RC netlist, every node of line B at ground |
| C_out | input charge of a lone cell over a full swing of its A pin, over the supply, for the next cell's input edge |

An edge names the driving cell's output. Every delay and slew is measured at the thresholds in the header of the kit's Liberty of the corner (fimra/liberty.py), which for typ are 50% for delay and 20% to 80% for slew with `slew_derate_from_library` 1. A slew is the time between its thresholds divided by that derate.

| Cell | Lengths driven (µm) | Lumped loads (fF) |
| --- | --- | --- |
| sg13g2_inv_1 | 100, 200, 300, 500, 1000 | 10 to 300, its `max_capacitance` |
| sg13g2_inv_4 | 100, 200, 300, 500, 1000, 2000 | 10 to 1200, its `max_capacitance` |

## Driver runs

decks/driver.sp holds the cell three times in a row, each on the same lumped load, with the kit's SPICE netlists (libs.ref/sg13g2_stdcell/spice). A 20 ps ramp drives the first cell, the second feeds the third, and the third is measured, so its input slew grows with the load as a stage's does in the chain. One session serves a cell, and the three load capacitors and the pulse are changed with `alter` from the lightest load up. The pulse's half period and the largest step come from the ramp on the first load, and from the delay and slews of the load before on every later one. Every run is checked for settling to 1% of a rail at the end of each half period and for at least 8 points between the slew thresholds of each measured edge, and a run that fails either check raises.

A pair of neighbouring loads gives the line delay = 0.69 R_dr (C_int + C) through both points. The model takes the pair whose lower load is the greatest at or under the total load, and a total outside the lumped loads raises.

The same deck drives a lone cell from an ideal ramp and integrates the current of its source. C_out is that charge over a full swing over the supply. C_half, the charge up to the pin's midpoint over half the supply, is printed beside it and not used by the model.

## Chain

decks/chain.sp is the ngspice chain of the architecture (SPEF and static timing). A chain has one shaping stage, five compared stages and two tail stages of one cell, each driving the full RC netlist of one structure into the next cell. A source cell on a lumped load of C_w + C_out drives the shaping stage, because a shaping stage driven by an ideal ramp left the first compared stage's input slew and delay short of those of the stages after it. The deck holds three such chains: one on the full RC netlist, one on the transfer pi and one on the driving-point pi of the same line. One transient serves a cell and length. Its half period is four times the stage model's larger edge delay for each of the nine cells of a chain, and its largest step a fortieth of the smaller edge delay, with the same settling and edge checks as the driver runs.

Each compared stage is measured for both edges, from its input to the next stage's input, together with the slew at each input and the delay and slew at the driver output.

## Judged figures

The `chain` bench (`fimra bench chain`) prints one figure a cell, edge and length for each row. A bound ratio is the error over the larger of 5% and 2 ps, and the worst of the five compared stages is printed.

| Row | Figure | Model | Against the chain on full RC netlists |
| --- | --- | --- | --- |
| stage_model | chain.stage_bound_ratio | the stage model | stage delay |
| pi_playback | chain.pi_bound_ratio | the chain with the transfer pi (C_w / 2, R_w, C_w / 2) | stage delay to the next input |
| pi_playback | chain.pi_bound_ratio | the chain with the driving-point pi | delay and slew at the driver output |

The D2M delay of R_dr through the full RC netlist into C_out, the stage model with C_half in place of C_out, and the driving-point pi's stage delay are printed in chain.csv and not judged. No wire length enters the fit, so every judged length is unseen by it.

A cell and length whose model misses on either edge is left out of stage_models.csv and stands in signoff/pending as `fimra-miss:stage/CELL/LENGTH`, or `fimra-miss:playback/MODEL/CELL/LENGTH` for a pi, with its error. The bench prints no figure for a listed miss, and fails if a listed miss meets its bound.

## Cell check

Before any stage figure, each cell drives the second load of the kit's delay table (23.4 fF for sg13g2_inv_1, 93.6 fF for sg13g2_inv_4) from an identical cell on the same load, and the table is read at the input slew that ngspice shows, by linear interpolation in slew. The check is printed and not bounded.

## Results

Run 20261221-031436_af98126c9d_run-workers2 (`fimra run`, typ) gave the figures below, and reports/stage-typ.md has every cell, edge and length.

| Cell | Edge | Cell check | R_dr, lightest and heaviest bracket (Ω) | C_int (fF) | C_out (fF) | Liberty pin (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | −3.92% | 6597.5, 6579.7 | 4.03, 4.13 | 3.748 | 2.919 |
| sg13g2_inv_1 | fall | −1.15% | 6641.0, 6622.1 | 4.23, 4.34 | 3.750 | 2.816 |
| sg13g2_inv_4 | rise | −5.41% | 1674.8, 1645.2 | 12.09, 12.96 | 12.659 | 11.422 |
| sg13g2_inv_4 | fall | −2.83% | 1686.6, 1655.4 | 12.80, 13.77 | 12.663 | 11.020 |

C_out is entered by its input edge and the check by its output edge. The Liberty's column is its `rise_capacitance` or `fall_capacitance`.

| Row | Worst bound ratio written | Set by |
| --- | --- | --- |
| stage_model | 0.78 | sg13g2_inv_1, 300 µm, fall, +3.9% |
| pi_playback | 0.80 | driving-point pi, sg13g2_inv_4, 300 µm, rise, slew at the driver output −4.0% |

The transfer pi read within 3.9% at every cell and length (+3.8% for sg13g2_inv_4 at 2000 µm), so the stage delay to the load is played back with it.

## Misses

The stage model reads late on short wires, +19.8% for sg13g2_inv_4 at 100 µm and +9.8% for sg13g2_inv_1, falling to +6.3% and +5.6% at 500 and 200 µm, and it meets its bound from 300 µm (sg13g2_inv_1) and 1000 µm (sg13g2_inv_4). C_out, the full-swing charge, is more than the next cell takes before its input's midpoint, and the model weighs it with the whole of R_dr. With C_half in place of C_out the model reads +6.8% at sg13g2_inv_4's 100 µm, −5.3% at its 2000 µm and within 4.2% elsewhere (chain.csv, figure stage_model_half). The six cells and lengths that miss stand in signoff/pending.

The driving-point pi's slew at the driver output reads −6.2%, −10.7% and −16.4% behind sg13g2_inv_4 at 500, 1000 and 2000 µm, and its delay there +6.1% at 2000 µm. These three stand in signoff/pending. Behind sg13g2_inv_1, whose R_dr is four times larger, the same slew is within 3.4%.

## Files

| File of the run folder | Contents |
| --- | --- |
| stage.md | the Liberty header read, the cell check, brackets, C_out, the error table and the misses |
| drivers.csv | delay, output slew and input slew of each cell, edge and lumped load |
| brackets.csv | R_dr and C_int of each pair of neighbouring loads |
| pins.csv | C_out and C_half against the Liberty's pin capacitance and range |
| cell_check.csv | the cell check |
| chain.csv | every figure of every compared stage, judged or not |
| slews.csv | delay and slews of every stage, edge and variant of each chain |
| stage_models.csv | the stage model of each cell, edge and length that met its bound |
| stage_error_*.png | a histogram a length and judged figure, cells stacked |
