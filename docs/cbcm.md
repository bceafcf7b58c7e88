# CBCM bench

The charge-based capacitance measurement (CBCM) maps the capacitance of line A onto an average supply current. Two identical switch pairs are clocked together. Line A's near end is on the midpoint of the measurement pair, and the replica pair has no wire. Each pair charges its midpoint from its own supply and discharges it to ground once a period, so the difference of the two average supply currents is the charge of line A alone:

C = (I_meas − I_replica) / (V f)

The bench is decks/cbcm.sp, filled in by fimra/cbcm.py. Line B and the substrate node of the RC netlist are grounded. The model lines come from the corner header (signoff's `$SIGNOFF_HEADER` under `signoff run`, else the project's own header for the corner).

## Switch pairs

| Device | Model | W (µm) | L (µm) | Drain area (µm²) | Drain perimeter (µm) | Gate |
| --- | --- | --- | --- | --- | --- | --- |
| PMOS | sg13_lv_pmos | 1.0 | 0.13 | 0.34 | 2.68 | phi1 |
| NMOS | sg13_lv_nmos | 0.5 | 0.13 | 0.17 | 1.68 | phi2 |

The drain area and perimeter are those of a single-finger device with the kit's default drain length of 0.34 µm, and they are written into the deck so that the hand calculation and the simulation use the same figures. The PMOS source and bulk are on the pair's supply (`vdd_meas` or `vdd_rep`), and the NMOS source and bulk are on ground.

## Clocks

| Signal | Drives | On when | Edge (ns) | Dead time (ns) |
| --- | --- | --- | --- | --- |
| phi1 | both PMOS gates | low | 4 | 1 |
| phi2 | both NMOS gates | high | 4 | 1 |

Each phase owns one half period. Its gate starts to move one dead time after the half period begins and is back at its off level one dead time before it ends, so 2 ns separate the end of one conduction window from the start of the other. The edges are slow on purpose. At the turn-off edge a share of each device's channel charge is left on the midpoint, and that share depends on the midpoint's capacitance, so it differs between the two pairs and does not cancel. In planning runs of this deck (ngspice 45, 2026-12-20, a 10-section ladder of the 100 µm line with 26.80 fF in all, 10 MHz), 100 ps edges read 2.0% high and 4 ns edges 0.7% high.

The bench runs at 10 MHz, for two start-up periods and five measured periods. The measured periods start and end in a dead time, when no current flows.

## Measurement

Each supply current is integrated by a current-controlled current source into a 1 pF capacitor (`q_meas`, `q_rep`, 1 V a pC). The simulator integrates that capacitor with the same method and steps as the rest of the circuit, so the integral holds the supply's charge exactly. Integrating the sampled current after the run instead was not charge-conserving at the clock breakpoints, where ngspice changes its integration order, and in the same planning runs the replica's charge moved by up to 16% as the step cap changed from 2.5 ns to 0.05 ns.

| Figure | Definition |
| --- | --- |
| `c` | (I_meas − I_replica) / (V f), with each I the integrator's rise over the five measured periods divided by their length |
| `c_ref` | charge drawn by an ideal 0.1 ns ramp on line A's near end until the far end reaches 99.9% of V, divided by V (decks/charge.sp) |
| `bound_ratio` | \|c − c_ref\| / max(0.02 c_ref, 0.05 fF) |
| `overlap_ps` | time a period during which both devices of a pair conduct, from the applied phi1 and phi2 |
| `replica_ratio` | I_replica / (V f) over the hand calculation below |
| `step_ratio` | \|c − c_capped\| over a tenth of the `bound_ratio` denominator, on the shortest structure of each kind |

A device is counted as conducting once its gate is 10% of the supply past its off level. That is well below either threshold voltage, so subthreshold conduction near the edges is counted as overlap too.

The reference stops at 99.9% of V, so it lacks up to 0.1% of the charge. On the 20-section netlists it reads 0.12% below the netlist's own total (reports/cbcm-typ.md).

## Replica hand calculation

The replica's capacitance at the midpoint is taken from the SG13G2 Process Specification, sections 2.1 and 2.2 (target values):

C_replica = CJUNCTIONN · AD_n + CJUNCTIONP · AD_p + 2 (CMILLERN · W_n + CMILLERP · W_p)

with CJUNCTIONN = 0.95 fF/µm², CJUNCTIONP = 0.85 fF/µm², CMILLERN = 0.36 fF/µm and CMILLERP = 0.35 fF/µm. Each gate-drain overlap counts twice, because the gate and the drain swing in opposite senses between the two conduction windows. Perimeter junction capacitance is not given in the specification and is left out. For the pair above the hand calculation gives 1.5105 fF.

## Transient step

The step is set by counts, not by a time cap. The print step is the clock edge over 10 points, and the largest step is the on time of a phase over 40 points (1 ns at 10 MHz). The simulator chooses its own step between them and takes the clock corners as breakpoints. As the second simulation, the shortest structure of each kind is run again in the same session with the largest step capped at 0.05 ns, and `step_ratio` must be at most 1 (row cbcm_step).

## Figures

| Row | Figure | Bound |
| --- | --- | --- |
| cbcm_accuracy | cbcm.bound_ratio | at most 1, every length |
| cbcm_overlap | cbcm.overlap_ps | at most 0 |
| cbcm_replica | cbcm.replica_ratio | 0.5 to 2 |
| cbcm_step | cbcm.step_ratio | at most 1 |

`fimra bench cbcm` prints these figures once a length (`step_ratio` once a kind) for `signoff run`, and the table of all figures on standard error. It exits non-zero when a simulation fails. `fimra run` writes the same table to build/report/RUN/cbcm.csv and cbcm.md and exits non-zero when the free step misses the capped run.

## Planted faults

| Patch | Change | Must fail |
| --- | --- | --- |
| tests/faults/no_replica_subtraction.patch | the replica current is not subtracted | spec:cbcm_accuracy |
| tests/faults/overlapped_phases.patch | the on time keeps the edges inside the half period, so each gate stays on two edge times longer | spec:cbcm_overlap, spec:cbcm_accuracy |
