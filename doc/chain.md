# SPEF and the OpenSTA chain

The ngspice chain of each driver cell and wire (doc/stage.md) is timed again by OpenSTA, the machine's `sta`, on the kit's Liberty of the corner and the project's own parasitics, and every stage and the whole chain are compared with ngspice. The chain is simulated once, in the `chain` bench and in `fimra run`, and OpenSTA reads the same RC netlists that ngspice drove.

## SPEF

fimra/spef.py writes one SPEF file a chain, following IEEE 1481, with `*T_UNIT 1 NS`, `*C_UNIT 1 FF` and `*R_UNIT 1 OHM`. Each wire is a `*D_NET` holding line A's total capacitance, with `*CONN` entries for the driving cell's Y pin (`*I stageN:Y O`) and the next cell's A pin (`*I stageN+1:A I`), a `*CAP` for every capacitor of the RC netlist and a `*RES` for every resistor. The bench holds every node of line B at ground, so each coupling capacitor to B is written as a capacitance to ground, and the header's comment lines say so. OpenSTA's figures therefore hold for a line B held at ground along its length, as the ring's prediction does (doc/ring.md). Line A's far end is the load pin and its other nodes are NET:N. The capacitances add up to the netlist's own total within 0.01% (tests/test_spef.py).

## Netlist and script

The Verilog netlist (fimra/sta.py) starts at the first compared stage's input port `in1`, because the source and shaping stages lie in the ngspice deck only. It holds the five compared stages and the two tail stages, `stage1` to `stage7`, each driving its wire into the next one's A pin, and the last wire ends on the output port with no load, as its far end is left open in decks/chain.sp. sta/chain.tcl reads the Liberty, the Verilog and the SPEF, sets the input transition of the port's rise and fall to the slews that ngspice shows at the first compared stage's input, and reports every path from the input port to the output port with `report_checks -unconstrained -format full -fields {slew input_pins}`, for each calculator and analysis. One `sta` process runs a chain, in a folder of its own, and its output is limited by size.

| Calculator and analysis | Use |
| --- | --- |
| `dmp_ceff_elmore`, `report_checks -path_delay max` | judged by rows chain_stage and chain_total |
| `dmp_ceff_elmore`, min | printed beside |
| `arnoldi`, max and min | printed beside |

The max analysis takes the top of each input pin's `capacitance_range`, and the min analysis its bottom. `prima` needs output current tables, which the kit's Liberty does not have, and is not used.

Every line of OpenSTA's output that holds a warning or an error fails the run and the bench with the line quoted, so the SPEF, the Verilog and both Tcl files are read clean or not at all (tests/test_sta.py: a wrong net name, a garbled unit, a truncated SPEF, an unknown cell). The kit's Liberty files of typ, slow and fast read without a warning.

## Judged figures

A stage delay runs from a stage's input to the next stage's input, and compares one to one with the ngspice chain of full RC netlists (chain.csv, `full`). A chain delay is the sum of the five compared stages on the path whose first compared stage's output has the edge named, so that the edges alternate along it. Each error is OpenSTA's delay over ngspice's, less one, in percent.

| Row | Figure | Limit |
| --- | --- | --- |
| chain_stage | chain.stage_error_pct, the worst compared stage over every edge, cell and wire | ±10% |
| chain_total | chain.chain_error_pct, the worst chain delay | ±10% |

A cell and wire whose judged stage or chain error passes 10% stands in signoff/pending as `fimra-miss:chain/CELL/STRUCTURE/CORNER` with its error at that corner, and its SPEF is left out of the run folder's spef/. The bench honours only the rows of the corner it runs at, prints no figure for a listed chain, and fails when a listed one meets the limit.

## Planted faults

| Patch | Fault | Must fail |
| --- | --- | --- |
| tests/faults/spef_cap_unit.patch | the SPEF's `*C_UNIT` reads PF while the capacitances are written in fF | spec:chain_total |
| tests/faults/long_nmos.patch | the full chain's stage 3 in ngspice is the cell with its NMOS twice as long | spec:stage_model |

The long NMOS names row stage_model, which judges the same ngspice chain to the larger of 5% and 2 ps (doc/stage.md), because chain_stage cannot catch it reliably (design review, S1). In this kit's PSP models a doubled NMOS length slows the cell's fall by only about a tenth, and the wire dilutes that further. chain_stage under the patch read −8.76% in the `.ci/run` of 59477aa at typ and −10.02% at slow in that of 1240496, which caught it at slow alone by 0.02%. Neither the patch nor either limit was changed.

The sign-off of f738cfe, run back to back with that of 9a03203 (doc/ci-time.md), read these figures of the chain bench under the patch (build/signoff/fimra/faults/long_nmos) and on the clean project. The stage model's worst stage leaves out the rows that signoff/pending lists at that corner (sg13g2_inv_4 at 2000 µm at typ and slow).

| Corner | stage_bound_ratio, patched | Worst stage, patched | chain_stage, patched | stage_bound_ratio, clean | chain_stage, clean |
| --- | --- | --- | --- | --- | --- |
| typ | 1.795 | sg13g2_inv_4, 1000 µm, stage 4 rise, −8.97% | −8.77% | 0.742 | +5.51% |
| slow | 2.299 | sg13g2_inv_4, 1000 µm, stage 4 rise, −11.50% | −10.02% | 0.940 | +5.63% |
| fast | 1.504 | sg13g2_inv_4, 2000 µm, stage 4 rise, −7.52% | −8.04% | 0.816 | +6.36% |

The slowed stage is the one after the long NMOS, whose input falls slowly, so it is judged as a rise. The fault is caught at every corner, where 13 of 20, 16 of 20 and 14 of 22 printed stage_bound_ratio values lie past 1 at typ, slow and fast.

## Extracted cells

`fimra run` extracts sg13g2_inv_1 and sg13g2_inv_4 from the kit's layouts with Magic and the kit's own tech (fimra/cells.py), checks their devices against the kit's netlists, and reports, beside the judged chain, the input charge of each cell over a full swing of A and the chain of extracted cells on every wire against the chain of the kit's netlists. The share of the input-charge difference that the extracted capacitors on A carry is taken from a second run of the cell without them, and compared with their sum, each weighted by the swing across it (the capacitor from Y to A counts twice). This is a report and not a gate (design review, D15).

## Files

| File of the run folder | Contents |
| --- | --- |
| chain.md | the worst stage and chain error a cell and wire for both calculators and analyses, the worst judged figures, the chains left out and the extracted cells |
| sta.csv | every OpenSTA stage and chain delay against ngspice |
| spef/CELL_STRUCTURE.spef | the SPEF of each chain that met the limit |
| cell_charge.csv | input charge of the kit's and the extracted cells, and the share that the extracted capacitors carry |
| extracted_chain.csv | the chain of extracted cells against the chain of netlists, a cell, wire and input edge |
| chain_delay_CELL.png | mean compared-stage delay against wire length, ngspice and each calculator and analysis |

## Results

Run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (`fimra run --corner typ`), whose chain.md is reports/chain-typ.md, gave these worst errors over every compared stage, edge, cell and wire of the default list.

| Calculator and analysis | Worst stage | Worst chain |
| --- | --- | --- |
| dmp_ceff_elmore, max (judged) | +5.51%, sg13g2_inv_1, 1000 µm, stage 5, rise | +4.16%, sg13g2_inv_1, 200 µm, rise |
| dmp_ceff_elmore, min | −10.51%, sg13g2_inv_4, 100 µm, stage 5, fall | −8.60%, sg13g2_inv_4, 100 µm, fall |
| arnoldi, max | +18.86%, sg13g2_inv_4, 2000 µm, stage 5, rise | +16.25%, sg13g2_inv_4, 2000 µm, fall |
| arnoldi, min | +17.34%, sg13g2_inv_4, 2000 µm, stage 5, rise | +14.88%, sg13g2_inv_4, 2000 µm, fall |

No chain was left out. The judged calculator reads slow on every sg13g2_inv_1 wire, by 4.5 to 5.5% at the worst stage, and within 5.2% either way on sg13g2_inv_4. arnoldi reads 12 to 16% slow over the sg13g2_inv_4 chain from 500 µm up, as the architecture's probe did, and the min analysis reads up to 10.5% fast at 100 and 200 µm, where the receiving pin is a large part of the load.

The extracted sg13g2_inv_4 took 16.56 fF of input charge over a full swing against 12.66 fF for the kit's netlist. Its capacitors on A carry 1.57 fF of the 3.90 fF difference (40%), counted with the capacitor from Y to A twice because Y swings the other way, where the architecture's plain sum read about 1.1 fF. The rest was not traced in this run. For sg13g2_inv_1 (4.18 against 3.75 fF) the capacitors carry all of it. The chain of extracted sg13g2_inv_4 cells ran 18.74% slower at 100 µm and 2.13% slower at 2000 µm, and that of sg13g2_inv_1 4.13% slower at 100 µm and 0.55% at 1000 µm.
