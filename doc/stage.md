# Driver cells and stage delay

A stage is one inverter of the kit driving line A of a parallel-lines structure into an identical inverter, and its delay runs from the cell's input to the next cell's input. The stage model gives that delay in the Elmore form that "Capacitance and RC delay" takes from IRDS (Wire capacitance pushes up three figures at once), with the factors of "RC delay of on-chip wires" (Distributed RC delay and the square law):

    t = 0.69 R_dr (C_int + C_w + C_L) + 0.38 R_w C_w + 0.69 R_w C_L

| Term | Source |
| --- | --- |
| R_dr, C_int | driver runs of the cell and edge on seven lumped loads, from the two loads that bracket C_w + C_L |
| R_w, C_w | end-to-end resistance and whole capacitance of line A in the RC netlist, every node of line B at ground |
| C_L | the receiving cell's chain-equivalent input capacitance for its input edge, from the same driver runs |

An edge names the driving cell's output, which is the receiving cell's input edge. Every delay and slew is measured at the thresholds in the header of the kit's Liberty of the corner (fimra/liberty.py), which for typ are 50% for delay and 20% to 80% for slew with `slew_derate_from_library` 1. A slew is the time between its thresholds divided by that derate.

## Driver cells and their wires

The driver cells are sg13g2_inv_1 and sg13g2_inv_4 unless `fimra run --cells` names others. Each name must be a cell of the kit's Liberty of the corner and a subcircuit of its cell netlist, with one input, one output and a negative_unate arc, because the chain alternates edges. A name that fails is refused in one line before the run folder is made.

A cell drives every parallel-lines structure of the list whose load stays inside the lumped loads of its driver runs, from 10 fF to the `max_capacitance` of its output pin, because the stage model has no bracket outside them. Before the first stage the load is judged from the hand estimate of C_w (fimra/handcalc.py, C' of the cross-section times the length), taken alone against 10 fF and with the largest input capacitance that the Liberty gives the receiving cell's pin against `max_capacitance`. In the chain stage it is judged again from the extracted C_w with C_L of the lightest load of each edge, the load that the stage model takes. A structure outside the loads gets no chain for that cell, and a cell left with no structure has no chain at all, though it still has its driver runs. Each case is printed as a note before the first stage or at the chain stage, and stands in the summary and in stage.md. The `chain` bench refuses a list that leaves a cell without a structure, and fails when the extracted C_w takes a planned structure outside the loads.

On the default list (structures/metal2.toml) this gives the wires below. The 50 µm line, 9.4 fF from the hand estimate and 8.18 fF as extracted (run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache), lies under the least load for both cells.

| Cell | `max_capacitance` (fF) | Lengths driven (µm) | Lumped loads (fF) |
| --- | --- | --- | --- |
| sg13g2_inv_1 | 300 | 100, 200, 300, 500, 1000 | 10 to 300 |
| sg13g2_inv_4 | 1200 | 100, 200, 300, 500, 1000, 2000 | 10 to 1200 |

A list with several cross-sections at one length (structures/metal2_width_delta.toml) gives a chain on each of them, so the chain's rows name the structure as well as the length.

## Driver runs

decks/driver.sp holds the cell three times in a row, each on the same lumped load, with the kit's SPICE netlists (libs.ref/sg13g2_stdcell/spice). A 20 ps ramp drives the first cell, the second feeds the third, and the third, the driving cell, is measured, so its input slew grows with the load as a stage's does in the chain. The deck holds that row twice from the same source. In the second copy an identical receiving cell also hangs on the driving cell's output, and the receiving cell's own output carries the same load. One session serves a cell, and the load capacitors and the pulse are changed with `alter` from the lightest load up. The pulse's half period and the largest step come from the ramp on the first load, and from the delays and slews of both copies on the load before on every later one. Every run is checked for finite values, for settling to 1% of a rail at the end of each half period and for at least 8 points between the slew thresholds of each measured edge, the receiving cell's output included, and a run that fails a check raises.

A pair of neighbouring loads of the bare copy gives the line delay = 0.69 R_dr (C_int + C) through both points. The model takes the pair whose lower load is the greatest at or under the total load, and a total outside the lumped loads raises. The two runs of a pair see different input slews, because the feeding cell carries the same load, so stage_models.csv gives the input slew of each with the header's thresholds of the row's edges.

## Load of the receiving cell

C_L is the delay that the receiving cell adds to the driving cell, taken on the bracket's line:

    C_L = (t_with − t_bare) / (0.69 R_dr)

with R_dr of the bracket whose lower load is that load, the last load taking the last pair. The model therefore gives t_with exactly at every lumped load. The stage model chooses its bracket for C_w + C_L with C_L of the lightest load, and then reads C_L at that bracket's lower load. A C_L that is not positive raises.

The bracket's slope includes the growth of the input slew with the load, so a capacitor of C_L in the receiving cell's place, with the feed unchanged, does not reproduce t_with (design review, D23), and C_L is checked where it is used instead. The load check runs the driving cell with its receiving cell once more, on the geometric mean of the two lightest loads, a load that no bracket and no C_L is taken on, and compares its delay with 0.69 R_dr (C_int + L + C_L), using the bracket and C_L that the stage model takes for that load. The limit is 1%. `fimra run` and the `chain` bench fail on a miss, and both print the check (stage.md, load_check.csv).

The same deck drives a lone cell from an ideal ramp and integrates the current of its source. C_out is that charge over a full swing over the supply, and C_half the charge up to the pin's midpoint over half the supply. Both are printed beside C_L and the Liberty's pin capacitance in pins.csv, and the stage model uses neither.

## Chain

decks/chain.sp is the ngspice chain of the architecture (SPEF and static timing). A chain has one shaping stage, five compared stages and two tail stages of one cell, each driving the full RC netlist of one structure into the next cell. A source cell on a lumped load of C_w + C_out drives the shaping stage, because a shaping stage driven by an ideal ramp left the first compared stage's input slew and delay short of those of the stages after it. This lumped load only shapes the shaping stage's input, and is the one place where C_out is used. The deck holds three such chains: one on the full RC netlist, one on the transfer pi and one on the driving-point pi of the same line. One transient serves a cell and structure. Its half period is four times the stage model's larger edge delay for each of the nine cells of a chain, and its largest step a fortieth of the smaller edge delay, with the same settling and edge checks as the driver runs.

Each compared stage is measured for both edges, from its input to the next stage's input, together with the slew at each input and the delay and slew at the driver output.

## Judged figures

The `chain` bench (`fimra bench chain`) prints one figure a cell, edge and structure for each row. A bound ratio is the error over the larger of 5% and 2 ps, and the worst of the five compared stages is printed.

| Row | Figure | Model | Against the chain on full RC netlists |
| --- | --- | --- | --- |
| stage_model | chain.stage_bound_ratio | the stage model | stage delay |
| pi_playback | chain.pi_bound_ratio | the chain with the transfer pi (C_w / 2, R_w, C_w / 2) | stage delay to the next input |
| pi_playback | chain.pi_bound_ratio | the chain with the driving-point pi | delay and slew at the driver output |

The D2M delay of R_dr through the full RC netlist into C_L and the driving-point pi's stage delay are printed in chain.csv and not judged. No wire length enters the fit, so every judged length is unseen by it.

A cell and structure whose model misses on either edge is left out of stage_models.csv and stands in signoff/pending as `fimra-miss:stage/CELL/STRUCTURE/CORNER`, or `fimra-miss:playback/MODEL/CELL/STRUCTURE/CORNER` for a pi, with its error at that corner. A model can miss at one corner and meet its bound at another, so the bench honours only the rows of the corner it runs at (design review, case 7). It prints no figure for a listed miss, and fails if a listed miss meets its bound.

## Cell check

Before any stage figure, each cell drives the second load of the kit's delay table (23.4 fF for sg13g2_inv_1, 93.6 fF for sg13g2_inv_4) from an identical cell on the same load, and the table is read at the input slew that ngspice shows, by linear interpolation in slew. The check is printed and not bounded.

## Results

Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (`fimra run --corner typ`), whose stage.md is reports/stage-typ.md with every cell, edge and structure, gave the figures below.

| Cell | Edge | Cell check | R_dr, lightest and heaviest bracket (Ω) | C_int (fF) | C_L, lightest load (fF) | C_half (fF) | C_out (fF) | Liberty pin (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | −3.92% | 6591.9, 6579.7 | 4.04, 4.13 | 1.777 | 2.342 | 3.748 | 2.919 |
| sg13g2_inv_1 | fall | −1.16% | 6642.7, 6622.7 | 4.23, 4.34 | 1.560 | 2.358 | 3.750 | 2.816 |
| sg13g2_inv_4 | rise | −5.41% | 1674.5, 1645.2 | 12.09, 12.97 | 6.125 | 8.162 | 12.659 | 11.422 |
| sg13g2_inv_4 | fall | −2.83% | 1686.4, 1655.5 | 12.80, 13.76 | 5.483 | 8.167 | 12.663 | 11.020 |

C_L, C_half and C_out are entered by the input edge, and the check by the output edge. C_L stays within 0.5% of its lightest-load figure over every load on the rise, and lies up to 1.7% (sg13g2_inv_1) and 4.5% (sg13g2_inv_4) below it on the fall (drivers.csv). The Liberty's column is its `rise_capacitance` or `fall_capacitance`.

The load check read +0.004% and +0.028% for sg13g2_inv_1 (rise, fall) and +0.049% and +0.176% for sg13g2_inv_4, on 13.28 and 14.90 fF. With the other edge's C_L in place the same model read −1.13% and +1.17% for sg13g2_inv_1 and −1.89% and +2.11% for sg13g2_inv_4 (load_check.csv, swapped_error_pct), so the check tells a swapped edge from the right one at both cells, by margins of only 0.13 and 0.17 points at sg13g2_inv_1. tests/test_stage.py holds the swap on sg13g2_inv_4's rise as a miss.

| Cell | Stage model, worst a length from 100 µm up (rise) |
| --- | --- |
| sg13g2_inv_1 | −1.12%, −0.68%, −0.52%, −0.40%, −0.65% |
| sg13g2_inv_4 | −2.50%, −2.25%, −2.11%, −2.47%, −3.71%, −5.95% |

The model reads slightly early at every cell and length, and its worst was the rising edge everywhere. In the earlier run 20261221-031436_af98126c9d_run-workers2, which still took the full-swing C_out in place of C_L, it read up to +19.8% at sg13g2_inv_4's 100 µm and +9.8% at sg13g2_inv_1's.

| Row | Worst bound ratio written | Set by |
| --- | --- | --- |
| stage_model | 0.74 | sg13g2_inv_4, 1000 µm, rise, −3.71% |
| pi_playback | 0.79 | driving-point pi, sg13g2_inv_4, 300 µm, rise, slew at the driver output −3.96% |

The transfer pi read within 3.9% at every cell and length (+3.84% for sg13g2_inv_4 at 2000 µm), so the stage delay to the load is played back with it.

## Misses

The stage model misses at sg13g2_inv_4's 2000 µm, −5.95% on the rise (bound ratio 1.19) and −4.08% on the fall. The design review (D24) puts about −1.4% of this on the lumped sum itself, which reads that far from the exact step response of a linear driver at R_dr / R_w = 1.7, and the rest on the driver's PMOS, which works in its linear region while the far end crosses its midpoint, as no lumped load shows. The length stands in signoff/pending with its error and is left out of stage_models.csv, and the bound is not changed.

The driving-point pi's slew at the driver output reads −6.2%, −10.7% and −16.4% behind sg13g2_inv_4 at 500, 1000 and 2000 µm, and its delay there +6.1% at 2000 µm. These three stand in signoff/pending. Behind sg13g2_inv_1, whose R_dr is four times larger, the same slew is within 3.4%.

## Files

| File of the run folder | Contents |
| --- | --- |
| stage.md | the Liberty header read, the cell check, brackets, C_L with C_out and C_half, the load check, the error table and the misses |
| drivers.csv | delay, output slew and input slew of each cell, edge and lumped load, the delay and input slew with the receiving cell, and C_L |
| brackets.csv | R_dr and C_int of each pair of neighbouring loads |
| pins.csv | the least and greatest C_L, C_out and C_half against the Liberty's pin capacitance and range |
| load_check.csv | the load check |
| cell_check.csv | the cell check |
| chain.csv | every figure of every compared stage, judged or not |
| slews.csv | delay and slews of every stage, edge and variant of each chain |
| stage_models.csv | the stage model of each cell, edge and length that met its bound, with the input slew of the driver runs at the bracket's two loads, the delay thresholds of the input and output edges, the slew thresholds of the input edge and the slew derate |
| stage_error_*.png | a histogram a structure and judged figure, cells stacked |
