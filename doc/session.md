# Simulator session

Every simulation runs in libngspice (ngspice 45), driven through ctypes by fimra/spice.py. A session is one process, one run folder and one circuit. The kit's `.spiceinit` is copied into the run folder, `PDK` is set to `ihp-sg13g2`, and the process changes into the folder before the library starts, because the library reads `.spiceinit` from the working directory. Every session then issues `set num_threads=1`.

A session loads its circuit once and counts the loads. Further points of the same circuit are set with `alter` (instance values and PULSE vectors) and the `tran` command's own times. `alterparam` is not used, because it takes effect only after `reset`, which reloads the circuit, and a `reset` is counted as a load.

## Pool

`run_pool` runs each job in a fresh process from a pool of min(nproc, memory / 2 GB) workers, so each job has a session of its own. The run folders are build/work/RUN/runs/wN (or $SIGNOFF_DIR/runs/wN under signoff), one a worker slot, and a job takes a free slot for as long as it runs. The first error of any job is raised to the caller, and the remaining jobs are cancelled.

The workers are started with the `spawn` method, so each imports the calling script afresh. A script that calls `run_pool` must therefore keep its top-level work under `if __name__ == "__main__":`, or each worker runs the script again from the top and multiprocessing stops it with a RuntimeError about the bootstrapping phase. The job function must be importable from a module, and its arguments must pickle.

`fimra run` and `fimra bench` take `--workers N` to set the pool's size, and use the size above without it.

## Results

Measures are read from the `.meas` lines that ngspice prints after each run, and every measure of the deck is parsed on every run. Vectors are read through `ngGet_Vec_Info`. A deck saves only the vectors that are read, and every plot is destroyed once it has been read, because libngspice keeps each plot until it is told otherwise.

A run raises `SimulationError`, which carries the deck and the log, when:

- the library or the circuit load prints an error line, or the circuit is not parsed;
- the run does not converge (`Timestep too small`, `simulation interrupted`, `simulation(s) aborted`, a failed operating point);
- the run reaches its point limit (1,000,000 points by default, set with `stop after`);
- a measure prints `failed`, is missing, or cannot be parsed;
- a vector is missing or empty.

Note that a `.meas ... param` line prints `failed` on every run after an `alter` in ngspice 45, so derived values are computed in Python from the measures.

## Limits

An operating point that does not converge can run without end, and the point limit does not bound it. The values that `alter` sets are not read back, so a wrong alter is found only by tests that compare two points against their ratio.

## Load time against one process a point

`fimra speed` (fimra/speed.py) measures what the session saves against one `ngspice -b` process a point, side by side on one CBCM sweep. It plans the sweep of one RC netlist with the validity window (R_sw from the switch's operating point at the corner, R_w and C from the netlist) and runs it twice.

| Side | How it runs | Timed |
| --- | --- | --- |
| session | `cbcm.sweep_run` in a fresh worker from `run_pool` with one worker, one load and then `alter` on vphi1 and vphi2 and a `tran` a point | the load, and each point from its first command (the `alter`s, or the `tran` at the first point) to the end of its vector read |
| process | the deck that `cbcm_deck` writes for the point, with a `.tran` line of the session's steps and stop and a control section that sets `num_threads=1` and the point limit, runs, and writes the bench vectors to a binary raw file | the whole process, from start to exit |

Each process runs in a folder of its own (RUN/pN) that holds the kit's `.spiceinit`, with `PDK_ROOT` and `PDK=ihp-sg13g2` set. The processes run one at a time after the session sweep has ended. A process's vectors are reduced with `cbcm.reduce_cbcm`, and its capacitance must agree with the session's within 0.01%, so that both sides are known to simulate the same circuit. A failed run, an unparsed line or a disagreement raises.

ngspice's own analysis time is read on both sides from the `rusage time` command, which prints `Total analysis time (seconds)`. In the session the figure adds up over the runs of the circuit, so each run's is the rise since the previous reading. The installed libngspice and ngspice import `gettimeofday` and not `getrusage`, so this figure is elapsed time inside the analysis, not CPU time.

The load time saved a point is the mean process wall time a point less the session's mean run time a point. The speed figure is the wall time of the whole `sweep_run` call, load included, over the summed analysis time of its runs. Its budget is 1.25 (Fimra architecture, Budgets). The same ratio is given for the processes, with their summed wall time.

| Option | Meaning |
| --- | --- |
| `--netlist FILE` | RC netlist with ports A A_far B sub (tests/cases/ladder_symmetric_20.spice by default) |
| `--cell NAME` | its subcircuit (`lines` by default) |
| `--corner NAME` | corner (Fimra architecture, Corners), typ by default |

The run folder holds speed.csv, with one row a point and side (wall and analysis time in s, C and the replica's C in fF), summary.md, and the folders of the processes with their decks, logs and raw files.

### Measured

Each run below is `fimra speed` on its defaults, the 100 µm Metal2 pair as a 20-section ladder at typ (C 26.793 fF, R_w 44.0 Ω, R_sw 11077 Ω), planned at 4.35, 7.73, 13.7, 24.4 and 43.5 MHz, pinned to two of the machine's eight cores with `taskset`. Both sides read C = 26.874 fF at every point in every run, with the same digits to 0.00001 fF.

| Figure | 20261220-204950_73d9bcfa99_speed | 20261220-210345_650fa7bd15_speed | 20261220-210426_650fa7bd15_speed |
| --- | --- | --- | --- |
| machine load over one minute, start and end | 5.07, 4.61 (`.ci/run` on two other cores) | 3.08, 2.77 | 1.88, 1.75 |
| session load | 0.307 s | 0.294 s | 0.269 s |
| session run a point, mean | 0.330 s | 0.387 s | 0.339 s |
| process wall time a point, mean | 0.483 s | 0.581 s | 0.561 s |
| session analysis time a point, mean | 0.328 s | 0.384 s | 0.337 s |
| process analysis time a point, mean | 0.301 s | 0.362 s | 0.349 s |
| load time saved a point | 0.153 s | 0.195 s | 0.223 s |
| session sweep wall over analysis | 1.257 | 1.205 | 1.219 |
| process sweep wall over analysis | 1.605 | 1.606 | 1.609 |

The session saves 0.15 to 0.22 s a point, about half of a point's own run time. The session sweep's wall over analysis met its budget of 1.25 on the quieter machine and missed it at 1.257 while `.ci/run` held two other cores, so it stands in signoff/pending (sweep_wall_over_analysis). Of the 0.35 to 0.40 s by which a sweep's wall time exceeds its analysis time, the one load is 0.27 to 0.31 s, so the ratio is set by five points sharing one load. The process's analysis time of a point lay between 24% under and 55% over the session's for the same point (speed.csv), which is the spread of a single timing on a shared machine.

Not measured are the session's start-up (`ngSpice_Init`, which reads `.spiceinit` and loads the kit's OSDI models) and the start of the worker process. Each process pays the start-up inside its wall time, while the session pays it once a worker outside its figures.

### Predicted for each bench

A bench saves one load for every point that shares a session with another. With the 0.15 to 0.22 s measured above, a condition of the sign-off saves the following against one process a point.

| Bench | Sessions a structure | Points a structure | Loads saved (12 structures) | Predicted saving |
| --- | --- | --- | --- | --- |
| cbcm | 3 (sweep, ideal switches, charge reference) | 7 | 48 | 7 to 11 s |
| fit | 1 (sweep) | 5 | 48 | 7 to 11 s |
| cbcm_leaky | 2 (sweep, charge reference) | 6 | 48 | 7 to 11 s |
| cbcm_step | 1 a checked frequency, 8 in all | 2 (free and capped) | 8 | 1 to 2 s |
| chain | 1 a driver cell (2 in all) and 1 a cell and length (11 in all) | 8 transients a driver session, 1 a chain | 14 | 2 to 3 s |

Each bench also runs one operating point of the switch pair, and `fimra run` runs the cbcm, leaky and step sessions once each. The prediction was not measured bench by bench.
