# Extraction

Each structure's GDS is extracted by Magic 8.3 in batch mode with the calibrated copy of the kit's Magic files, whose Metal2 sidewall rule is fitted to the project's field solution (docs/field.md), through its `ihp-sg13g2.magicrc`. One Magic run writes the `.ext` file, with `extract do resistance` enabled, and the C-only netlist (`ext2spice`, `cthresh 0`, `extresist off`). The RC netlist that the testbenches simulate is then built from Magic's own figures: the capacitances of nets A and B from the C-only netlist, and the lumped resistance of each net from the `.ext` file scaled from the drawn to the printed width. Both lines are written as ladders of uniform symmetric pi sections. The RC netlist is checked before it is returned, and a netlist that fails a check is refused with an error.

The RC netlist is built because no `extresist` recipe on this kit gave a distributed network (see Magic recipes tried below).

## Layout

fimra/layout.py draws one GDS a structure with the KLayout Python API. The top cell is named after the structure, for example `pl_m2_w200_s210_l100` (kind, layer, width and space in nm, length in µm). Lines A and B are drawn on Metal2 (GDS 10/0), with A at the bottom and x = 0 at the near end. Each line has a square the width of the line on the Metal2 pin layer (10/2) at the near end, carrying a text A or B. Magic's cifin for the kit reads text on 10/2 as a port on `m2` and text on the Metal2 text layer (10/25) as a plain label, so the pin layer is used.

The structure list is a TOML file with one `[[structure]]` table a kind and layer. The lengths are a list, so new lengths and kinds are added as rows.

| Key | Meaning | structures/metal2.toml |
| --- | --- | --- |
| kind | `parallel_lines` | parallel_lines |
| layer | kit layer name | Metal2 |
| width | line width (µm) | 0.20 |
| space | line space (µm) | 0.21 |
| lengths | line lengths (µm) | 50, 100, 500, 2000 |

## Interface

| Call | Result |
| --- | --- |
| `read_structures(toml_path)` | list of `Structure` (name, kind, layer, width, space, length) |
| `make_structure(kind, layer, width, space, length)` | one `Structure`, named by the rule above |
| `at_lengths(structures, lengths)` | each kind, layer, width and space of the list at the given lengths |
| `draw_structure(structure, folder)` | path of `folder/NAME.gds` |
| `extract(gds_path, run_folder, length, width, layer="Metal2", magicrc=None, sections=20)` | `Extraction` |
| `extract_structure(structure, gds_folder, extract_folder="build/extract", magicrc=None)` | `Extraction`, run folder `extract_folder/NAME` |
| `read_capacitances(c_path)` | `Capacitances` (substrate, coupling, neighbour_substrate, total) of a C-only netlist |
| `printed_width(width, layer="Metal2")` | drawn width plus the layer's DWMET2 target |
| `check_rc(rc_path, c_path, length, width, layer="Metal2")` | `RCFigures`, or `ExtractionError` on any failed check |
| `measure_rc(rc_path, c_path, length, width, layer="Metal2")` | `RCFigures` without judging them |
| `write_ladder(path, name, R_A, C_A_sub, C_AB, R_B, C_B_sub, sections=20)` | path of the written RC netlist |

`magicrc` defaults to the kit's own `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`. `fimra run` and the benches pass the calibrated one. `Extraction` holds the two netlist paths, `capacitance_substrate` (A to sub), `capacitance_coupling` (A to B), `capacitance_neighbour_substrate` (B to sub), `resistance` and `resistance_neighbour` (lines A and B over the printed width), `resistance_drawn` (Magic's figure for line A), `sections` and `figures`. `RCFigures` holds the figures of the three checks and their ratios (`capacitance_ratio`, `resistance_ratio`, `first_moment_ratio`, `delay_ratio`). Capacitances are in farads, resistances in ohms and times in seconds.

The run folder (build/extract/NAME) contains:

| File | Written by | Contents |
| --- | --- | --- |
| extract.tcl | Fimra | the Magic batch script |
| magic.log | Magic | standard output and error of the run |
| NAME.ext, NAME.res.ext | Magic | extraction database |
| NAME.c.spice | Magic | C-only netlist |
| NAME.rc.spice | Fimra | RC netlist |

## RC netlist

The RC netlist contains one subcircuit with only R and C elements.

| Port | Node |
| --- | --- |
| A | near end of line A, where the label is placed |
| A_far | far end of line A |
| B | near end of line B |
| sub | substrate |

Line A is split into N sections (20 by default) between A, A_1 to A_(N−1) and A_far, and line B in the same way between B, B_1 to B_(N−1) and B_far. Each section has a resistor of R/N. Half of its share of the substrate capacitance is placed at each end of the section, and half of its share of the A-to-B capacitance is placed between the matching nodes of A and B at each end. The far-end first moment of such a ladder is exactly R C / 2 for any N.

The netlist reader (fimra/netlist.py) reads R and C lines, `+` continuations and the usual scale factors. Any other line raises `NetlistError` with the file and line number. The nodes `0`, `gnd`, `vsub`, `sub`, `sub!` and `w_0_0#` are ground, because Magic names the substrate `w_0_0#` and leaves it floating. A net is the set of nodes joined by resistors. For moments and delays the driven node is an ideal source, and every node of another net is held at ground, so coupling capacitors to a quiet neighbour act as grounded capacitors. The 50% delay is solved exactly from the generalised eigenproblem of the conductance and capacitance matrices, after nodes without capacitance are eliminated.

## Checks

Every RC netlist must pass three checks on line A. R_w is the end-to-end resistance from A to A_far, and C is the total capacitance of net A with B and the substrate at ground.

| Check | Figure | Limit |
| --- | --- | --- |
| capacitance | C over the C-only capacitance of net A | 1 ± 0.01 |
| resistance | R_w over RSMET2 × length / printed width | 1 ± 0.10 |
| first moment | far-end first moment over R_w C / 2 | 1 ± 0.01 |
| 50% delay | far-end 50% step delay over 0.377 R_w C | 1 ± 0.01 |

RSMET2 is the Metal2 target sheet resistance of the SG13G2 Process Specification, section 2.13 (88 mΩ/sq, minimum 73, maximum 103), and the printed width is the drawn width plus the DWMET2 target of the same section (−16 nm). Magic counts squares on the drawn width, so its resistance is multiplied by the drawn over the printed width, 1.087 for a 0.20 µm line. The exact 50% delay of an open-ended distributed line is 0.3788 R C, so a correct line reads 1.0046 against 0.377. A ladder whose capacitors sit at one end of each resistor is refused, because at 20 sections its first moment is 0.525 R C and its 50% delay 0.3976 R C (tests/cases/ladder_one_sided_20.spice).

On the built ladder the capacitance check holds by construction, since the capacitances are copied from the C-only netlist. The resistance check is not independent of the kit either, because Magic's extraction style uses the same 88 mΩ/sq as the specification's target. It catches a wrong length, width or square count and a faulty ladder, not a wrong sheet resistance. The capacitance is judged against charge integration in the CBCM testbench, which proves the method on the same netlist but not the wire, and against the field solution of the printed cross-section (docs/field.md, row extraction_field), which judges the wire.

Note that the delay check grounds every node of line B. A testbench that grounds only port B leaves B's own resistance in place, and line B then follows line A at the far end, so the far end crosses 50% early. A bench that needs B at ground along its length simulates a copy of the RC netlist in which every node of B is joined to port B (`Network.write_grounded` in fimra/netlist.py), as the CBCM charge reference does.

## Magic recipes tried

The recipes below were tried with Magic 8.3.629 on the 100 µm structure, with Magic scripts that are not part of the project, so the table says what happened and gives no figures. `extresist` was run after `extract do resistance` and `extract all`, and the netlist written with `ext2spice extresist on`, `cthresh 0`.

| Recipe | Result |
| --- | --- |
| one port a net, `extresist all` (`tolerance 1`; also `threshold 0`, `simplify off`) | one node a net and no resistor, with the coupling to line B counted twice in net A's total |
| a second port of the same name (A) at the far end of A | same as above |
| a second port of another name (A_far) at the far end of A | Magic warned that the ports are shorted, then crashed with a segmentation fault |
| a text label A_far on the Metal2 text layer at the far end | same as the first recipe |
| a Via1 and Metal1 pad at the far end of A, or ten along it | same as the first recipe |
| driven copy: an sg13_lv_nmos painted in Magic driving the near end | line A kept as one node with one resistor to the device terminal |
| driven copy with a gate load at the far end as well | three resistors in a star, the coupling again counted twice, and a far-end first moment far below R_w C / 2 |

In these runs only device terminals split line A, a straight line came out as at most a few lumped nodes and never as a distributed line, and the coupling capacitance was counted twice in every netlist that `extresist` wrote. Magic's lumped resistance in the `.ext` file equals the sheet resistance times the squares (see the figures below), so the RC netlist is built from it. The `.ext` file prints that value in whole ohms, so the reader recomputes it from the node's area and perimeter with Magic's rectangle formula and holds it to the printed value within 1 Ω.

## Extracted figures

Extraction of structures/metal2.toml by `fimra run`, run 20261220-195553_5444af4b1a_run (extraction.csv), Magic 8.3.629 with the calibrated tech (a = 44.868 aF/µm, b = 0.160 µm), 20 sections. The kit's rule and the field solution of the printed cross-section are given beside for A to B.

| Length (µm) | C A–sub (fF) | C A–B (fF) | C A–B, kit (fF) | C A–B, field (fF) | C total (fF/µm) | Total over field | R_w (Ω) | R drawn (Ω) | m1 ratio | t50 ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 50 | 2.0200 | 6.0632 | 11.3836 | 6.2390 | 0.1617 | 0.9715 | 23.913 | 22.000 | 1.0000 | 1.0046 |
| 100 | 4.0261 | 12.1265 | 22.7672 | 12.4779 | 0.1615 | 0.9707 | 47.826 | 44.000 | 1.0000 | 1.0046 |
| 500 | 20.0750 | 60.6324 | 113.8400 | 62.3895 | 0.1614 | 0.9700 | 239.130 | 220.000 | 1.0000 | 1.0046 |
| 2000 | 80.2583 | 242.5300 | 455.3400 | 249.5581 | 0.1614 | 0.9699 | 956.522 | 880.000 | 1.0000 | 1.0046 |

The C ratio and R ratio read 1.0000 at every length. Magic's drawn-width resistance is exactly RSMET2 times the drawn squares, and the RC netlist carries 1.087 times that. The kit's own extraction goes to build/field/extract/kit/NAME and is reported only.

## Errors

`ExtractionError` is raised, and no figure is returned, when the GDS or the magicrc is missing, `PDK_ROOT` is unset, Magic cannot be started, exits with a non-zero status (a crash is a negative status), stops before the end of its script, or does not write the `.ext` file or the C-only netlist. It is also raised when the cell is missing from the GDS, when net A or B is missing, when net A has capacitance to anything other than B and the substrate, and when any check fails. `NetlistError` from the reader is passed on as `ExtractionError`.

## Limitations

The `.ext` resistance is Magic's rectangle formula, which holds for a straight line. A comb needs its resistance from another source. The GDS path must not contain spaces or Tcl special characters, because it is written into the Magic script unquoted, and such a path is refused.
