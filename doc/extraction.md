# Extraction

Each structure's GDS is extracted by Magic 8.3 in batch mode with the calibrated copy of the kit's Magic files, whose Metal2 sidewall rule is fitted to the project's field solution (doc/field.md), through its `ihp-sg13g2.magicrc`. One Magic run writes the `.ext` file, with `extract do resistance` enabled, and the C-only netlist (`ext2spice`, `cthresh 0`, `extresist off`). The RC netlist that the testbenches simulate is then built from Magic's own figures: the capacitances of nets A and B from the C-only netlist, and the lumped resistance of each net from the `.ext` file scaled from the drawn to the printed width. Both parallel lines are written as ladders of uniform symmetric pi sections, and each comb as a tree of such ladders, one a finger, joined by spine sections. The RC netlist is checked before it is returned, and a netlist that fails a check is refused with an error.

The RC netlist is built because no `extresist` recipe on this kit gave a distributed network, for a straight line or for a comb (see Magic recipes tried below).

## Layout

fimra/layout.py draws one GDS a structure with the KLayout Python API. The top cell is named after the structure, for example `pl_m2_w200_s210_l100` (kind, layer, width and space in nm, length in µm). Lines A and B are drawn on Metal2 (GDS 10/0), with A at the bottom and x = 0 at the near end. Each line has a square the width of the line on the Metal2 pin layer (10/2) at the near end, carrying a text A or B. Magic's cifin for the kit reads text on 10/2 as a port on `m2` and text on the Metal2 text layer (10/25) as a plain label, so the pin layer is used.

A comb structure (`cb_m2_w200_s210_l100`) is two interdigitated combs A and B with 10 fingers in all, A's on the even positions counted from the bottom. Fingers and spines are all the structure's width, the fingers are spaced by its space, and its length is the length of each finger. Spine A stands at x = 0 and joins A's fingers at their left ends, spine B joins B's fingers at their right ends, and every finger stops one space short of the other comb's spine. The fingers leave the spine's inner edge, so a finger's centre line from the spine's centre line to its tip is the length plus half the width. Port A is labelled on a square at the bottom of spine A (beside A's bottom finger) and port B on a square at the bottom of spine B (beside B's bottom finger), as the lines are labelled. The finger count is fixed (`COMB_FINGERS` in fimra/layout.py) and is not part of the name.

The structure list is a TOML file with one `[[structure]]` table a kind and layer. The lengths are a list, so new lengths and kinds are added as rows.

| Key | Meaning | structures/metal2.toml |
| --- | --- | --- |
| kind | `parallel_lines` or `comb` | parallel_lines, comb |
| layer | kit layer name | Metal2 |
| width | line or finger width (µm) | 0.20 |
| space | line or finger space (µm) | 0.21 |
| lengths | line or finger lengths (µm) | lines 50, 100, 200, 300, 500, 1000, 2000; comb 10, 20, 50, 100, 200 |

## Interface

| Call | Result |
| --- | --- |
| `read_structures(toml_path)` | list of `Structure` (name, kind, layer, width, space, length) |
| `make_structure(kind, layer, width, space, length)` | one `Structure`, named by the rule above |
| `at_lengths(structures, lengths)` | each kind, layer, width and space of the list at the given lengths |
| `draw_structure(structure, folder)` | path of `folder/NAME.gds` |
| `extract(gds_path, run_folder, length, width, layer="Metal2", magicrc=None, sections=20)` | `Extraction` |
| `extract_comb(gds_path, run_folder, length, width, space, layer="Metal2", magicrc=None, sections=10)` | `Extraction` of a comb |
| `extract_structure(structure, gds_folder, extract_folder="build/extract", magicrc=None)` | `Extraction` by the structure's kind, run folder `extract_folder/NAME` |
| `magic_figures(gds_path, run_folder, magicrc=None)` | C-only netlist path, its `Capacitances` and the lumped resistance of each net in ohms |
| `read_capacitances(c_path)` | `Capacitances` (substrate, coupling, neighbour_substrate, total) of a C-only netlist |
| `printed_width(width, layer="Metal2")` | drawn width plus the layer's DWMET2 target |
| `check_rc(rc_path, c_path, length, width, layer="Metal2")` | `RCFigures`, or `ExtractionError` on any failed check |
| `measure_rc(rc_path, c_path, length, width, layer="Metal2")` | `RCFigures` without judging them |
| `write_ladder(path, name, R_A, C_A_sub, C_AB, R_B, C_B_sub, sections=20)` | path of the written RC netlist |
| `check_comb(rc_path, c_path, length, width, space, layer="Metal2")` | `CombFigures`, or `ExtractionError` on any failed check |
| `measure_comb(rc_path, c_path, length, width, space, layer="Metal2")` | `CombFigures` without judging them |
| `write_comb(path, name, width, space, length, R_A, R_B, capacitances, sections=10)` | path of the written comb RC netlist, from each comb's whole-net resistance |
| `comb_path_length(width, space, length)` | centre line from port A to A_far (µm) |
| `comb_first_moment(R_w, C_A_sub, C_AB, width, space, length)` | hand Elmore delay at A_far (s) |

`magicrc` defaults to the kit's own `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`. `fimra run` and the benches pass the calibrated one. `Extraction` holds the two netlist paths, `capacitance_substrate` (A to sub), `capacitance_coupling` (A to B), `capacitance_neighbour_substrate` (B to sub), `resistance` and `resistance_neighbour` (lines A and B over the printed width), `resistance_drawn` (Magic's figure for line A), `sections` and `figures`. `RCFigures` holds the figures of the three checks and their ratios (`capacitance_ratio`, `resistance_ratio`, `first_moment_ratio`, `delay_ratio`). Capacitances are in farads, resistances in ohms and times in seconds.

For a comb, `resistance` is R_w from A to A_far and `resistance_neighbour` the same path of comb B (port B to `B_far`), both over the printed width, `resistance_drawn` is R_w on the drawn width, and `sections` is the section count of each finger. Its `figures` is a `CombFigures`, which adds `coupling`, `coupling_reference` and `coupling_ratio` and the hand estimate `first_moment_estimate`. Its `first_moment_ratio` is taken against that estimate, not against R_w C / 2, and its `delay_ratio` is NaN, because the 50% delay of a tree has no hand figure to judge it by.

The run folder (`extract_folder/NAME`, build/work/RUN/extract/NAME under `fimra run`) contains:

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
| A | near end of line A, or the bottom of spine A, where the label is placed |
| A_far | far end of line A, or the tip of comb A's top finger, the one farthest from port A |
| B | near end of line B, or the bottom of spine B |
| sub | substrate |

Line A is split into N sections (20 by default) between A, A_1 to A_(N−1) and A_far, and line B in the same way between B, B_1 to B_(N−1) and B_far. Each section has a resistor of R/N. Half of its share of the substrate capacitance is placed at each end of the section, and half of its share of the A-to-B capacitance is placed between the matching nodes of A and B at each end. The far-end first moment of such a ladder is exactly R C / 2 for any N.

A comb is written as a tree for each of A and B. The five finger junctions on a spine are joined by single pi sections two pitches long (A, A_s1 to A_s4), and each finger is a ladder of N symmetric pi sections (10 by default) from its junction to its tip (A_f*i*_1 and so on, with A_far at the tip of the top finger). Comb B is written the same way from port B to B_far. Each comb's resistance is Magic's lumped figure for its whole net over the printed width, shared over the tree's centre lines by length, and its substrate capacitance is shared the same way. The A-to-B capacitance is shared evenly among the nine finger sides that face a finger of the other comb (one on A's bottom finger, two on each of the others), and each side's share is spread along the finger with the same pi weights. A node of A is coupled to the node of the facing B finger at the matching position, so A's junction faces B's tip and A's tip faces B's spine. A comb's netlist has 110 nodes and 317 elements.

Ten sections a finger hold the netlist that the benches simulate to 110 nodes. A symmetric section gives each uniform segment's exact first moment at any count, so the count does not bias the first-moment check.

The netlist reader (fimra/netlist.py) reads R and C lines, `+` continuations and the usual scale factors. Any other line raises `NetlistError` with the file and line number. The nodes `0`, `gnd`, `vsub`, `sub`, `sub!` and `w_0_0#` are ground, because Magic names the substrate `w_0_0#` and leaves it floating. A net is the set of nodes joined by resistors. For moments and delays the driven node is an ideal source, and every node of another net is held at ground, so coupling capacitors to a quiet neighbour act as grounded capacitors. The 50% delay is solved exactly from the generalised eigenproblem of the conductance and capacitance matrices, after nodes without capacitance are eliminated.

## Checks

Every RC netlist must pass three checks on line A. R_w is the end-to-end resistance from A to A_far, and C is the total capacitance of net A with B and the substrate at ground.

| Check | Figure | Limit |
| --- | --- | --- |
| capacitance | C over the C-only capacitance of net A | 1 ± 0.01 |
| resistance | R_w over RSMET2 × length / printed width | 1 ± 0.10 |
| first moment | far-end first moment over R_w C / 2 | 1 ± 0.01 |
| 50% delay | far-end 50% step delay over 0.377 R_w C | 1 ± 0.01 |

RSMET2 is the Metal2 sheet resistance of the SG13G2 Process Specification, section 2.13, at the RES corner (88 mΩ/sq at typ, 103 at wcs, 73 at bcs), the printed width is the drawn width plus that corner's DWMET2 of the same section (−16, −56 and +24 nm), and the whole is taken at the corner's temperature by TC1 (doc/corners.md). Magic counts squares on the drawn width at 88 mΩ/sq, so its resistance is multiplied by the corner's sheet resistance over 88 mΩ/sq, the drawn over the printed width and the temperature factor, 1.087 for a 0.20 µm line at typ. The exact 50% delay of an open-ended distributed line is 0.3788 R C, so a correct line reads 1.0046 against 0.377. A ladder whose capacitors sit at one end of each resistor is refused, because at 20 sections its first moment is 0.525 R C and its 50% delay 0.3976 R C (tests/cases/ladder_one_sided_20.spice).

On the built ladder the capacitance check holds by construction, since the capacitances are copied from the C-only netlist. The resistance check is not independent of the kit either, because Magic's extraction style uses the same 88 mΩ/sq as the specification's target. It catches a wrong length, width or square count and a faulty ladder, not a wrong sheet resistance. The capacitance is judged against charge integration in the CBCM testbench, which proves the method on the same netlist but not the wire, and against the field solution of the printed cross-section (doc/field.md, row extraction_field), which judges the wire.

Note that the delay check grounds every node of line B. A testbench that grounds only port B leaves B's own resistance in place, and line B then follows line A at the far end, so the far end crosses 50% early. A bench that needs B at ground along its length simulates a copy of the RC netlist in which every node of B is joined to port B (`Network.write_grounded` in fimra/netlist.py), as the CBCM charge reference does.

### Comb checks

A comb's RC netlist must pass these checks before it is returned. R_w is the resistance from A to A_far, and C the total capacitance of net A with comb B and the substrate at ground.

| Check | Figure | Limit |
| --- | --- | --- |
| capacitance | C over the C-only capacitance of net A | 1 ± 0.01 |
| coupling | A-to-B capacitance over the C-only A-to-B capacitance | 1 ± 0.01 |
| resistance | R_w over RSMET2 × hand path / printed width | 1 ± 0.10 |
| first moment | first moment at A_far over the hand Elmore estimate of the tree | 1 ± 0.01 |

The hand path runs along the centre lines from port A up spine A to its top finger, eight pitches, and out along that finger to its tip, the length plus half the width (13.38 µm for 10 µm fingers). The hand Elmore estimate (`comb_first_moment`) takes R_w, net A's capacitance to the substrate and to B as read from the netlist, spreads them over the tree as the writer does, and sums R times the capacitance beyond it along the path: the four spine sections, then half the top finger's own capacitance over the finger's resistance. The 50% delay at A_far is computed and reported, not judged.

The resistance check is not met by construction. The netlist's R_w is Magic's figure for all of net A, which Magic's rectangle formula makes the net's area over its width squared (every finger and the spine end to end, 267.4 squares for 10 µm fingers), times the share of the tree's centre line that lies on the path. The target is computed from the structure's width, space and length (`comb_path_length`). The check therefore fails if the drawing or the call has the wrong finger length, count or width, if the tech file's Metal2 sheet resistance departs from RSMET2, or, for short fingers, if the far node hangs on the wrong finger. A correct comb reads slightly under 1 (0.9944 at 10 µm, 0.9997 at 200 µm), because the tree's centre lines count half a square more at each of the five junctions and the area counts half a square more at each end of the spine. Note that the check does not measure the path itself. Nothing here solves the current flow through the bends and the junctions (a corner is about 0.56 squares where the centre line counts 1), and both sides assume RSMET2 and the printed width alike.

The first-moment check is computed on the result, as for the lines. A tree of symmetric sections reads 1.000000, so the limit is the lines' 1%, which refuses a tree whose sections put each capacitance at the far end of their resistor (1.0387 at 10 sections, tests/cases/comb_one_sided_10.spice). Note that the estimate shares the writer's assumptions on where the capacitance sits (evenly along the centre lines and over the facing sides), so the check proves that the netlist is built as described, not that Magic's capacitance sits where the tree puts it. The capacitance and coupling checks hold by construction, as on the lines, and the coupling check proves only that the coupling reached comb B's nodes. The comb's capacitance is judged instead by charge integration in the CBCM testbench.

`Network.write_grounded(path, "B")` joins every node of comb B to port B in the same way as for the lines.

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

The comb was probed in the same way with Magic 8.3.629 on the 10 µm comb (and `extresist all` on the 100 µm comb), with both the kit's and the calibrated tech.

| Recipe | Result |
| --- | --- |
| one port a net, `extresist all`; also with `threshold 0`, `tolerance 0.0001`, `simplify off`, or `lumped on` | one node a net and no resistor, with the coupling counted twice in net A's total |
| `extresist geometry` | the same, with warnings about node positions |
| `extresist fasthenry` | a FastHenry file with one node a net and no segment |
| a second port of the same name (A) at the tip of A's top finger | the same as the first recipe |
| a second port of another name (A_far) at that tip | Magic warned that the ports are shorted, then crashed with a segmentation fault |
| driven copy: an nmos painted in Magic, its drain on port A through Metal1 and Via1 | the whole comb as one node with one 26.26 Ω resistor to the drain, and the coupling counted twice |

So `extresist` gave no usable network for the comb either, and the comb is built as a tree from Magic's C-only capacitances and lumped resistances.

In these runs only device terminals split line A, a straight line came out as at most a few lumped nodes and never as a distributed line, and the coupling capacitance was counted twice in every netlist that `extresist` wrote. Magic's lumped resistance in the `.ext` file equals the sheet resistance times the squares (see the figures below), so the RC netlist is built from it. The `.ext` file prints that value in whole ohms, so the reader recomputes it from the node's area and perimeter with Magic's rectangle formula and holds it to the printed value within 1 Ω.

## Extracted figures

Extraction of structures/metal2.toml by `fimra run --corner typ`, run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache (extraction.csv), Magic 8.3.629 with the calibrated tech (a = 44.868 aF/µm, b = 0.160 µm, capacitances to the substrate 1.0459 times the kit's), 20 sections. The kit's rule and the field solution of the printed cross-section are given beside for A to B.

| Length (µm) | C A–sub (fF) | C A–B (fF) | C A–B, kit (fF) | C A–B, field (fF) | C total (fF/µm) | Total over field | R_w (Ω) | R drawn (Ω) | m1 ratio | t50 ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 50 | 2.1168 | 6.0632 | 11.3836 | 6.2390 | 0.1636 | 0.9831 | 23.913 | 22.000 | 1.0000 | 1.0046 |
| 100 | 4.2191 | 12.1265 | 22.7672 | 12.4779 | 0.1635 | 0.9823 | 47.826 | 44.000 | 1.0000 | 1.0046 |
| 500 | 21.0373 | 60.6324 | 113.8400 | 62.3895 | 0.1633 | 0.9816 | 239.130 | 220.000 | 1.0000 | 1.0046 |
| 2000 | 84.1055 | 242.5300 | 455.3400 | 249.5581 | 0.1633 | 0.9814 | 956.522 | 880.000 | 1.0000 | 1.0046 |

The C ratio and R ratio read 1.0000 at every length. Magic's drawn-width resistance is exactly RSMET2 times the drawn squares, and the RC netlist carries 1.087 times that. The kit's own extraction goes to field/extract/kit/NAME in the run's work folder (build/work/RUN/) and is reported only.

Extraction of the comb structures of structures/metal2.toml in the same run, Magic 8.3.629 with the same calibrated tech (b written as 0.165), 10 sections a finger. The kit's coupling is given beside, and the field column is the field coupling per µm of the printed line pair (0.124779 fF/µm, from the 100 µm line above) times the facing length of nine sides of length − space, for comparison only.

| Finger (µm) | C A–sub (fF) | C A–B (fF) | C A–B, kit (fF) | C A–B over field | C total (fF) | R_w (Ω) | R drawn (Ω) | R ratio | m1 (ps) | m1 ratio | t50 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 10 | 0.9593 | 10.8787 | 20.4245 | 0.9895 | 11.8380 | 6.363 | 5.854 | 0.9944 | 0.016415 | 1.0000 | 0.012599 |
| 20 | 1.6796 | 21.7925 | 40.9150 | 0.9806 | 23.4721 | 11.149 | 10.257 | 0.9971 | 0.045019 | 1.0000 | 0.034297 |
| 50 | 3.8405 | 54.5340 | 102.3900 | 0.9753 | 58.3745 | 25.499 | 23.459 | 0.9988 | 0.20457 | 1.0000 | 0.15514 |
| 100 | 7.4419 | 109.1000 | 204.8400 | 0.9735 | 116.5419 | 49.413 | 45.460 | 0.9994 | 0.71622 | 1.0000 | 0.54266 |
| 200 | 14.6449 | 218.2400 | 409.7400 | 0.9727 | 232.8849 | 97.240 | 89.460 | 0.9997 | 2.6612 | 1.0000 | 2.0157 |

The capacitance and coupling ratios read 1.0000 at every length. Comb B's figures equal comb A's, because the two combs are the same shape turned half a turn.

## Errors

`ExtractionError` is raised, and no figure is returned, when the GDS or the magicrc is missing, `PDK_ROOT` is unset, Magic cannot be started, exits with a non-zero status (a crash is a negative status), stops before the end of its script, or does not write the `.ext` file or the C-only netlist. It is also raised for a structure of a kind that has no extraction, when the cell is missing from the GDS, when net A or B is missing, when net A has capacitance to anything other than B and the substrate, and when any check fails. `NetlistError` from the reader is passed on as `ExtractionError`.

## Limitations

The `.ext` resistance is Magic's rectangle formula, which holds for a straight line. For a comb it gives the squares of the whole net in series, so the comb's R_w rests on that figure shared out by the tree's geometry, with no solution of the current flow at the bends (see Comb checks). The GDS path must not contain spaces or Tcl special characters, because it is written into the Magic script unquoted, and such a path is refused.

The field reference, the calibrated extraction and so C', the SPEF, the wire models and the ring's prediction hold for lines with no metal fill on the layers below and above them. The drawn structures carry no shape that blocks fill (the kit's nofill layers), so a shuttle that fills open areas to the kit's global density rules (M1.j to M5.j) can place metal near the lines that none of these figures holds.
