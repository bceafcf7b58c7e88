# CBCM bench

The charge-based capacitance measurement (CBCM) maps the capacitance of line A onto an average supply current. Two identical switch pairs are clocked together. Line A's near end is on the midpoint of the measurement pair, and the replica pair has no wire. Each pair charges its midpoint from its own supply and discharges it to ground once a period, so the difference of the two average supply currents is the charge of line A alone:

C = (I_meas − I_replica) / (V f)

The bench is decks/cbcm.sp, filled in by fimra/cbcm.py. Line B and the substrate node of the RC netlist are grounded. The model lines come from the corner header (signoff's `$SIGNOFF_HEADER` under `signoff run`, else the project's own header for the corner). Two more simulations of the same RC netlist stand beside it: the same bench with ideal switches (decks/cbcm_ideal.sp) and the charge-integration reference (decks/charge.sp).

## Switch pairs

| Device | Model | W (µm) | L (µm) | Drain area (µm²) | Drain perimeter (µm) | Gate |
| --- | --- | --- | --- | --- | --- | --- |
| PMOS | sg13_lv_pmos | 0.30 | 0.13 | 0.102 | 1.28 | phi1 |
| NMOS | sg13_lv_nmos | 0.15 | 0.13 | 0.051 | 0.98 | phi2 |

The NMOS is as narrow as the kit's lv models allow (`wmin` = 0.15 µm), and the PMOS is twice that. The drain area and perimeter are those of a single-finger device with the kit's default drain length of 0.34 µm, and they are written into the deck so that the hand calculation and the simulation use the same figures. The PMOS source and bulk are on the pair's supply (`vdd_meas` or `vdd_rep`), and the NMOS source and bulk are on ground.

## Clocks

| Signal | Drives | On when | Edge (ns) | Dead time (ns) |
| --- | --- | --- | --- | --- |
| phi1 | both PMOS gates | low | 4 | 1 |
| phi2 | both NMOS gates | high | 4 | 1 |

Each phase owns one half period. Its gate starts to move one dead time after the half period begins and is back at its off level one dead time before it ends, so 2 ns separate the end of one conduction window from the start of the other.

The bench runs at each of the five frequencies that the window planner sets for the structure (doc/sweeps.md), for two start-up periods and five measured periods at each. The five points share one circuit load, and the clocks are changed with `alter` between them. The measured periods start and end in a dead time, when no current flows. The transient runs one dead time past the end of the last measured period, so that both window edges lie inside the simulated span. With the stop at the window end, the end computed as start plus five periods fell one rounding step past the last sample at 1, 1.5, 16.5 and 17.5 MHz, and the bench raised. The tests run the bench at those four frequencies.

## Switch charge

At each turn-off edge a switch leaves part of its channel charge on the midpoint, and the share depends on the midpoint's load. The replica pair has a different load, so it cannot cancel that charge, and the CBCM reads line A high by a switch charge that grows with length. This is a bias of the method, not noise. It is measured as a second simulation of the same netlist: decks/cbcm_ideal.sp drives line A through voltage-controlled switches (1 kΩ on, 10¹⁵ Ω off) that close while phi1 is below half the supply and while phi2 is above it, and `switch_charge` is the MOS bench's C less the ideal bench's. The ideal bench reads the netlist's own total within 0.01% (tests/test_cbcm_runs.py), and in run 20261220-195553_5444af4b1a_run it read the same as the netlist's total to the four decimals of cbcm.csv at every length.

The switch charge grows with the switch's width and falls with slower edges. Each row below is one `fimra run` on structures/metal2.toml at typ, on the netlists of the calibrated sidewall rule (doc/field.md), made while the bench still ran every structure at 10 MHz alone.

| Switch NMOS / PMOS (µm) | Edge (ns) | 50 µm (fF) | 100 µm (fF) | 500 µm (fF) | 2000 µm (fF) | C0 from CBCM (fF) | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.15 / 0.30 | 4 | 0.0482 | 0.0652 | 0.1286 | 0.1930 | 0.0774 | 20261220-195553_5444af4b1a_run |
| 0.30 / 0.60 | 4 | 0.0761 | 0.1047 | 0.2110 | 0.3450 | 0.1131 | 20261220-195727_5444af4b1a_run-switch0.3,0.6 |
| 0.50 / 1.00 | 4 | 0.0992 | 0.1384 | 0.2825 | 0.4867 | 0.1423 | 20261220-195808_5444af4b1a_run-switch0.5,1 |
| 0.15 / 0.30 | 8 | 0.0469 | 0.0569 | 0.1027 | 0.1679 | 0.0646 | 20261220-195857_5444af4b1a_run-edge8 |
| 0.15 / 0.30 | 1 | 0.0746 | 0.1042 | 0.1836 | 0.2139 | 0.1178 | 20261220-195946_5444af4b1a_run-edge1 |

The charge reference gives C0 = 0.0139 fF in every run, and the ideal switches give the same in every run but the one with 8 ns edges (0.0099 ± 0.0015 fF). The bench uses the narrowest switches with 4 ns edges, which cut the switch charge to 40% to 49% of the former 0.5 / 1.0 µm pair's. Slower edges lower it further, but they take twice the edge time from each conduction window. On the netlists of the kit's sidewall rule, with 8 ns edges the 2000 µm line (535.6 fF) read 0.042 fF less at 10 MHz than at 1 MHz in run 20261220-190626_e1cd331155_run-edge8, a sign that the line no longer charged fully at 10 MHz. On the calibrated netlists (322.8 fF) it reads the same at both frequencies to 0.0001 fF in run 20261220-195857_5444af4b1a_run-edge8 (cbcm_step.csv). The bench now judges that bound by measurement at every planned frequency (`charge_margin`, doc/sweeps.md), and the edges stay at 4 ns. C0 is never quoted without the split: `fimra run` fits C against length for the CBCM capacitance, for the ideal switches and for the charge reference, and writes all three (length_fit.csv).

## Measurement

Each supply current is integrated by a current-controlled current source into a 1 pF capacitor (`q_meas`, `q_rep`, 1 V a pC). The simulator integrates that capacitor with the same method and steps as the rest of the circuit, so the integral holds the supply's charge exactly. Integrating the sampled current after the run instead was not charge-conserving at the clock breakpoints, where ngspice changes its integration order.

| Figure | Definition |
| --- | --- |
| `c` | (I_meas − I_replica) / (V f), with each I the integrator's rise over the five measured periods divided by their length |
| `c_ideal` | I / (V f) of the same netlist driven by ideal switches on the same clocks |
| `switch_charge` | c − c_ideal |
| `c_ref` | charge drawn by an ideal ramp on line A's near end, 40 R_w C after the ramp, over the far end's voltage then (decks/charge.sp) |
| `bound_ratio` | \|c − c_ref\| / max(0.02 c_ref, 0.05 fF) |
| `overlap_ps` | time a period during which both devices of a pair conduct, from the applied phi1 and phi2 |
| `replica_ratio` | I_replica / (V f) over the hand calculation below |
| `step_ratio` | \|c − c_capped\| over a tenth of max(0.02 c_capped, 0.05 fF), from the `cbcm_step` bench |

A device is counted as conducting once its gate is 10% of the supply past its off level. That is well below either threshold voltage, so subthreshold conduction near the edges is counted as overlap too.

## Charge reference

decks/charge.sp drives line A's near end with an ideal 0.1 ns ramp from 0 to V and integrates the source current in the same way. Every node of line B is held at ground, because the deck simulates a copy of the RC netlist in which every node of B is joined to port B, which the deck grounds. Grounding port B alone leaves B's own resistance in place, so B still holds charge when line A's far end has settled. C_ref is the charge 40 R_w C after the end of the ramp over line A's far-end voltage at that time. A time counted from the start of the ramp would fall inside the ramp on short lines, where Q / V_far reads high. The measures read at that time as the deck prints it (nine digits), and the run goes one print step (10 ps) further, because on the 1000 µm line the run's last point fell a rounding step short of a stop at the measures' time and both measures failed (tests/cases/ladder_1000um_stop_rounding.spice).

C_ref must equal the RC netlist's own total within 0.01%. `fimra run` and the cbcm bench raise when it does not, and tests/test_cbcm_runs.py checks it on the 100 µm ladder case. In run 20261220-195553_5444af4b1a_run it lay within 0.00001% of the total at every length.

## Replica hand calculation

The replica's capacitance at the midpoint is taken from the SG13G2 Process Specification, sections 2.1 and 2.2 (target values):

C_replica = CJUNCTIONN · AD_n + CJUNCTIONP · AD_p + 2 (CMILLERN · W_n + CMILLERP · W_p)

with CJUNCTIONN = 0.95 fF/µm², CJUNCTIONP = 0.85 fF/µm², CMILLERN = 0.36 fF/µm and CMILLERP = 0.35 fF/µm. Each gate-drain overlap counts twice, because the gate and the drain swing in opposite senses between the two conduction windows. Perimeter junction capacitance is not given in the specification and is left out. For the pair above the hand calculation gives 0.4532 fF.

The replica reads more at low frequency (0.4679 fF at 1 MHz against 0.4606 fF at 10 MHz in run 20261220-195553_5444af4b1a_run). The excess grows as 1/f, which makes it a constant current: the off-state leakage of the pair, through the PMOS while the NMOS conducts and the other way round. Taken over both frequencies it is ΔC V / (1/f₁ − 1/f₂) = 9.7 pA. The measurement pair leaks the same current, so it cancels in `c`, which reads the same at 1 and 10 MHz to within 0.01 fF (cbcm_step.csv). In a frequency sweep it is part of the intercept, not of the slope. What remains of the leak-free intercepts after that cancellation comes from the bench itself, a top point that has not quite settled on long lines and a lowest point read high by the free step on short structures (doc/sweeps.md, Frequency fit). The leakage bound of the window contains both. Up to commit 2b52343 the largest step was the on time over 40, so at low frequency the 4 ns edges were crossed in two or three steps and the replica's charge was not resolved. That, and not the leakage, was most of the drift of `replica_ratio` with frequency seen then.

## Transient step

The step is set by counts, not by a time cap. The print step and the largest step are the clock edge over 10 points, and the largest step is also held to the on time of a phase over 40 points, which governs only above about 19 MHz. The simulator chooses its own step below that and takes the clock corners as breakpoints. A count per line time constant is not used. At two points per R_w C the 100 µm line (R_w C = 0.77 ps in run 20261220-195553_5444af4b1a_run) would need 1.8 million points at 10 MHz, while the edge count alone holds the capped result on the 2000 µm line, where R_w C is largest (0.31 ns).

The `cbcm_step` bench is the second simulation of the step. It runs the shortest and the longest structure of each kind at the lowest and the highest frequency of its window plan, each once with the free step and once with the largest step capped at 0.05 ns in the same session, and prints `step_ratio`, which must be at most 1 (row cbcm_step). It is a bench of its own, so that the reruns of the planted CBCM faults do not repeat its capped runs.

## Figures

| Row | Figure | Bound |
| --- | --- | --- |
| cbcm_accuracy | cbcm.bound_ratio | at most 1, every structure of the bench's list |
| cbcm_overlap | cbcm.overlap_ps | at most 0 |
| cbcm_replica | cbcm.replica_ratio | 0.5 to 2 |
| cbcm_step | cbcm_step.step_ratio | at most 1 |
| window_charge | cbcm.charge_margin | at least 1, every planned frequency |
| window_signal | cbcm.signal_margin | at least 1, every structure of the bench's list |

`fimra bench cbcm` prints, for each structure, `bound_ratio` of the fitted slope, then `bound_ratio` of the dividing method, `overlap_ps`, `replica_ratio` and `charge_margin` at each planned frequency, `signal_margin` from the fit of its own leak-free sweep, and `switch_charge` at the middle frequency. `fimra bench cbcm_step` prints `step_ratio` once a structure and frequency. Both print the table of all figures on standard error and exit non-zero when a simulation fails. `switch_charge` is printed for the record, and no row judges it.

Under signoff the `cbcm`, `cbcm_step` and `cbcm_leaky` benches run the fixed sample structures/signoff.toml, which holds parallel lines of 50, 500 and 2000 µm and combs with 10, 50 and 200 µm fingers. `fimra run` judges every structure of its own list with the bounds of the same rows and fails on a miss, and its summary gives the least or greatest value of each row over the list with its structure (sampled_rows.csv). A release needs a main job without a miss at typ, slow and fast.

## Planted faults

| Patch | Change | Must fail |
| --- | --- | --- |
| tests/faults/no_replica_subtraction.patch | the replica current is not subtracted | spec:cbcm_accuracy |
| tests/faults/overlapped_phases.patch | the on time keeps the edges inside the half period, so each gate stays on two edge times longer | spec:cbcm_overlap, spec:cbcm_accuracy |
| tests/faults/short_half_period.patch | the window planner's τ leaves out R_sw (doc/sweeps.md) | spec:window_charge |

The replica of the narrow pair reads 0.4603 fF at the middle point, 5.6% of the 50 µm line (8.1801 fF) and 2.82% of the 100 µm line (16.3456 fF) on the calibrated netlists in run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache, so the missing subtraction fails the 2% bound on both lines and on the comb with 10 µm fingers (3.9% of 11.84 fF). On the netlists of the kit's sidewall rule the 100 µm line was 26.8 fF, and the replica was 1.7% of it.
