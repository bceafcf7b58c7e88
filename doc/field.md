# Field reference

Magic's capacitance rules are judged against a 2D field solution of the kit's own layer stack. fimra/field.py solves the Laplace equation on the cross-section of the drawn lines, and fimra/calibrate.py fits Magic's Metal2 sidewall rule to it and writes a calibrated copy of the kit's Magic files. Every RC netlist that a bench simulates is extracted with that copy. The kit's own rule is extracted beside it for the report and never simulated.

## Stack

The layer heights and permittivities are read from the kit's typical ITF (`$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf`). The ITF lists its entries from the top down. Read from the bottom up, a dielectric starts where the one below it ends, a conductor sits on the top of the entry below it, and the dielectric listed above a conductor counts its thickness from the conductor's bottom. This places 540 nm between the top of Metal2 and the bottom of Metal3, as in the SG13G2 Process Specification, section 2.16. The substrate is a grounded plane at the bottom of the lowest dielectric, and no active area or poly is drawn under the lines, so the area under them is the listed dielectrics only. Vias are read and not used.

| Layer | Bottom (µm) | Top (µm) | Dielectric around it | εr |
| --- | --- | --- | --- | --- |
| substrate plane | 0 | | Trench, fox, nitride, dummyOx below Metal1 | 8.85, 3.95, 6.5, 4.1 |
| Metal1 | 1.48 | 1.90 | ox1 (1.48 to 2.40) | 4.1 |
| Metal2 | 2.40 | 2.89 | ox2 (2.40 to 3.43) | 4.1 |
| Metal3 | 3.43 | 3.92 | ox3 (3.43 to 4.46) | 4.1 |

The stack's top is the air layer at 20.03 µm. The top dielectric is carried up to the domain's top.

A line, an entry or a parameter that cannot be read raises `FieldError` with the file and line, as do a missing ITF, a dielectric or conductor without its thickness, permittivity or sheet resistance, an unknown layer name and a conductor outside the domain.

## Solver

The cross-section is meshed with a rectilinear grid that passes through every conductor edge and every dielectric interface. Cells start at 5 nm at conductor edges and at 50 nm at dielectric interfaces and the domain's ends, and grow by a factor of 1.2 up to 2 µm. The potential is solved at the grid nodes with finite volumes: each cell has the permittivity of the dielectric at its centre, and each edge between two nodes carries the flux of the half cells on either side of it. The nodes on and inside a conductor are held at its potential, the bottom row is the grounded substrate, and the far boundary is Neumann (or grounded, for the boundary check). The domain reaches 50 µm past the outer conductors on each side and 50 µm up. The sparse system is factored once by SciPy's LU, and each conductor is driven to 1 V in turn. The charge on each conductor is the net flux out of its nodes, which gives the Maxwell matrix per µm of length in aF/µm.

| Figure | From the Maxwell matrix C |
| --- | --- |
| coupling of A to B | −C_AB |
| ground part of A | row sum of A, the capacitance to the substrate and the far boundary |
| total of A | C_AA |

| Call | Result |
| --- | --- |
| `read_itf(path)` | `Stack` of dielectrics (bottom up) and conductor layers |
| `solve(stack, conductors, mesh=Mesh())` | `Solution` with `coupling(a, b)`, `ground(a)`, `total(a)` in aF/µm |
| `parallel_lines(stack, layer, width, space, delta=0)` | conductors A and B, printed at width + delta and space − delta at the same pitch |
| `refined(mesh)` | the same domain with every cell about half as large |

## Checks

Each check is printed by the `field` bench and judged by a row of signoff/fimra.toml. The plate reaches the top of the domain, so that only its bottom face grows with its width, and the area term is the difference of two widths (20 and 40 µm) over their difference. The grid and boundary checks are made on two minimum-width Metal2 lines at the narrowest and widest fitted space, and each takes the largest change of coupling, ground part and total.

| Row | Figure | Bound | Run 20261220-194954_feb1a6de06_field |
| --- | --- | --- | --- |
| field_plate | area term of a plate 1 µm over ground in a uniform dielectric, over ε/h | 1 ± 0.005 | 1.000000 |
| field_grid | change when the edge cell is halved, and when every cell is halved | at most 0.5% | 0.199% |
| field_boundary | change when the far boundary is grounded, and when it moves out by a factor of two | at most 0.5% | 0.221% |

The finite-volume scheme is exact for a uniform field, so the plate ratio reads 1 to rounding. It catches a wrong permittivity unit, a wrong half-cell weight or a lost face, not the grid error at corners, which the grid row judges.

## Printed cross-section

The field reference solves the printed lines, not the drawn ones. At the typical corner a Metal2 line prints 16 nm narrower than drawn (DWMET2, SG13G2 Process Specification, section 2.13, −56 nm at minimum and +24 nm at maximum). Each line is narrowed by 8 nm on both edges, so the pitch stays as drawn and two lines drawn at 0.20 / 0.21 µm are solved at 0.184 / 0.226 µm. The RC netlist's resistance is Magic's drawn-width figure times the drawn over the printed width, which is RSMET2 over the printed width, and the extraction check's resistance limit uses the same width.

| 0.20 / 0.21 µm, run 20261220-194954_feb1a6de06_field | Drawn | Printed |
| --- | --- | --- |
| total of line A (fF/µm) | 0.1748 | 0.1664 |
| end-to-end resistance of 100 µm (Ω) | 44.000 | 47.826 |

## Calibrated sidewall rule

Magic's `defaultsidewall` rule gives the coupling between facing edges on one layer as a / (s + b) per µm of facing length. The kit's Metal2 rule (a = 40.981 aF/µm, b = −0.033 µm) reads about 1.8 times the printed field coupling at 0.21 µm. The calibration replaces it.

The plan (structures/field.toml) lists the drawn spaces of the fit, the unseen spaces of the gate and the cross-sections of the report, all on 0.20 µm lines 100 µm long.

| Key | Meaning | structures/field.toml |
| --- | --- | --- |
| layer, width, length | the calibrated layer, its line width and the structures' length (µm) | Metal2, 0.20, 100 |
| fit_spaces | drawn spaces of the fit, eight or more (µm) | 0.21, 0.25, 0.30, 0.40, 0.55, 0.75, 1.00, 1.40, 1.90, 2.50 |
| unseen_spaces | spaces of the gate, three or more, each strictly between fitted ones (µm) | 0.23, 0.35, 0.65, 1.20, 2.20 |
| report_widths | wider lines, reported only (µm) | 0.40, 0.80 |
| report_spaces | their spaces, and the minimum-width spaces past the fit (µm) | 0.21, 0.50, 1.00, 2.50, 3.50, 5.00 |

The field coupling of the printed cross-section is solved at each fitted space, and a and b are fitted by least squares on the relative error. Magic holds the offset b on a 10 nm grid, so b is searched on that grid from −0.15 to 1 µm and a is solved in closed form for each b. Magic truncates the written offset toward zero and reads a negative offset that lies exactly on the grid one step toward zero (−0.030 µm is held as −0.020 µm), so the offset is written half a grid step further from zero (0.160 µm is written as 0.165).

The calibrated tech is a copy of the kit's Magic folder under field/tech/metal2/ in the run's work folder (build/work/RUN/) with seven lines changed in the typical variant `()`: the Metal2 `defaultsidewall` line, and Metal2's six capacitances to the substrate (`defaultareacap`, `defaultperimeter`, and `defaultoverlap` and `defaultsideoverlap` to pwell and to nwell), each multiplied by the ground factor. The corner variants keep the kit's lines. The kit's files are never edited. The fitted structures are then extracted with the copy, and Magic's coupling must equal the written rule within 0.1% at every fitted space (row sidewall_confirm), which proves that the line was replaced and the offset held as intended.

| Rule, run 20261220-194954_feb1a6de06_field | a (aF/µm) | b (µm) | Coupling at 0.21 µm (fF/µm) |
| --- | --- | --- | --- |
| kit | 40.981 | −0.033 (held as −0.030) | 0.2277 |
| calibrated | 44.868 | 0.160 (written as 0.165) | 0.1213 |
| field solution, printed | | | 0.1248 |

The gate is row extraction_field: the worst relative error of line A's coupling and of its total, extracted with the calibrated tech, against the field solution, over the unseen spaces. It read 4.32% in run 20261220-194954_feb1a6de06_field, set by the total of pl_m2_w200_s1200_l100 (1.20 µm), before the ground factor was fitted, and 2.27% in run 20261221-134547_1240496177_field-cornertyp, set by the coupling of pl_m2_w200_s350_l100. Every figure of the fit, the gate and the report is in reports/extraction-typ.md.

A rule of the form a / (s + b) has no width term and cannot hold 5% from 0.21 to 5 µm, so the fit and the gate cover minimum-width lines at spaces up to 2.5 µm, which is what the project draws. Wider lines and wider spaces are reported against the field solution with the rule's error, and no model is written for them. In run 20261220-194954_feb1a6de06_field the coupling of 0.8 µm lines reads up to 22% low, and that of 0.2 µm lines at 5 µm 21% high.

Magic's ground part (area and fringe to the substrate) read 3 to 6% below the field solution over the fitted spaces with the kit's capacitances (run 20261220-194954_feb1a6de06_field), and the sidewall rule cannot change it, so the total's error was negative at every space past 0.4 µm and set the gate. The ground factor is therefore fitted as well: the least-squares factor on the relative error of Magic's ground part against the field's over the fitted spaces. Magic takes off the part of the fringe that the neighbour shields, so its ground part is not quite proportional to the six capacitances, and the factor is fitted again on each written tech's own extraction, up to five times, until it moves by no more than 0.1%. The calibration refuses a tech whose extraction still calls for more, and the `field` bench prints that last factor less one for row ground_confirm, which holds it to 0.1% at every corner (design review, case 6). In run 20261221-134547_1240496177_field-cornertyp the factor is 1.0459, Magic's ground part then lies within 1.4% of the field's at every fitted and unseen space, and the worst error at the unseen spaces is 2.27% (coupling at 0.35 µm), where it read 4.32% (total at 1.2 µm) with the kit's capacitances. The CAP corners are calibrated the same way (doc/corners.md).

## Area capacitance

The area capacitance of the stack is compared with the SG13G2 Process Specification, section 2.17, as a report, not a gate. The plates are 200 and 400 µm wide, and the area term is their difference. Metal2 over Metal1 is solved over a Metal1 plate 20 µm wider than the wider Metal2 plate.

| Name, run 20261220-194954_feb1a6de06_field | Plate | Field (aF/µm²) | Min | Target | Max |
| --- | --- | --- | --- | --- | --- |
| CAMET1SUB | Metal1 over substrate | 28.68 | 31 | 37 | 43 |
| CAMET1/2 | Metal2 over Metal1 | 72.50 | 54 | 68 | 82 |

The Metal1 plate falls below the specification's minimum. The ITF places 1.48 µm of dielectric between the substrate plane and Metal1 (Trench 0.40 µm at εr 8.85, fox 0.40 at 3.95, nitride 0.04 at 6.5 and dummyOx 0.64 at 4.1), which in series is 28.68 aF/µm², the field figure. Neither document gives a reason for the difference, so the substrate part of every structure carries it as a stated caveat. The Metal2 plate over Metal1 lies inside the range; note that the ITF puts 0.50 µm of ox1 between them, where the specification's section 2.16 gives 540 nm (TILD1).

## Caveats

- The solution is 2D, so line ends are outside it. By the kit's perimeter rule (34.8 aF/µm) the two end faces of a 100 µm line add about 14 aF to Magic's substrate part, 0.35% of it and under 0.1% of the total, which the gate counts as error.
- The CAP corners change the ITF's stack (doc/corners.md) and are calibrated the same way. Only the typical variant of the tech file is rewritten, with the corner's rule and ground factor.
- Magic's offset grid is 10 nm for structures drawn on a 10 nm grid, which every structure of the project is. The sidewall_confirm row would fail if it were not.
- The calibration runs in every `fimra run` and every bench that extracts, so the fitted rule always follows the solver and the plan.

## Time

The `field` bench runs at every corner, on the stack and cross-section of the corner's CAP corner. In run 20261220-194954_feb1a6de06_field the solves and fits of Metal2 took 47.9 s of CPU in `fimra field`, which also solves the drawn cross-sections and the report's cross-sections (doc/ci-time.md). With the ground factor they took 33.1 s at typ, 42.1 s at slow and 43.1 s at fast in runs 20261221-134547_1240496177_field-cornertyp, -cornerslow and -cornerfast, run side by side on 2 cores each, where the CAP corners add the area solves that set the stack's heights. reports/extraction-typ-kit-ground.md keeps the summary of the earlier run, in which the tech kept the kit's capacitances to the substrate.
