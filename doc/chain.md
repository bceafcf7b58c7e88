# SPEF and the OpenSTA chain

The ngspice chain of each driver cell and wire (doc/stage.md) is timed again by OpenSTA, the machine's `sta`, on the kit's Liberty of the corner and the project's own parasitics, and every stage and the whole chain are compared with ngspice. The chain is simulated once, in the `chain` bench and in `fimra run`, and OpenSTA reads the same RC netlists that ngspice drove.

## SPEF

fimra/spef.py writes one SPEF file a chain, following IEEE 1481, with `*T_UNIT 1 NS`, `*C_UNIT 1 FF` and `*R_UNIT 1 OHM`. Each wire is a `*D_NET` holding line A's total capacitance, with `*CONN` entries for the driving cell's Y pin (`*I stageN:Y O`) and the next cell's A pin (`*I stageN+1:A I`), a `*CAP` for every capacitor of the RC netlist and a `*RES` for every resistor. The bench holds line B at ground, so each coupling capacitor to B is written as a capacitance to ground, and the header's comment lines say so. Line A's far end is the load pin and its other nodes are NET:N. The capacitances add up to the netlist's own total within 0.01% (tests/test_spef.py).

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

A cell and wire whose judged stage or chain error passes 10% stands in signoff/pending as `fimra-miss:chain/CELL/STRUCTURE` with its error, and its SPEF is left out of the run folder's spef/. The bench prints no figure for a listed chain, and fails when a listed one meets the limit.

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
