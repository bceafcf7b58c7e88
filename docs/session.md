# Simulator session

Every simulation runs in libngspice (ngspice 45), driven through ctypes by fimra/spice.py. A session is one process, one run folder and one circuit. The kit's `.spiceinit` is copied into the run folder, `PDK` is set to `ihp-sg13g2`, and the process changes into the folder before the library starts, because the library reads `.spiceinit` from the working directory. Every session then issues `set num_threads=1`.

A session loads its circuit once and counts the loads. Further points of the same circuit are set with `alter` (instance values and PULSE vectors) and the `tran` command's own times. `alterparam` is not used, because it takes effect only after `reset`, which reloads the circuit, and a `reset` is counted as a load.

## Pool

`run_pool` runs each job in a fresh process from a pool of min(nproc, memory / 2 GB) workers, so each job has a session of its own. The run folders are build/runs/wN (or $SIGNOFF_DIR/runs/wN under signoff), one a worker slot, and a job takes a free slot for as long as it runs. The first error of any job is raised to the caller, and the remaining jobs are cancelled.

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

The figures below are from run 20261220-203143_48ebee95bc-dirty_speed, made by calling `speed.run` with its default arguments from a script, because the command was not yet wired into the command line. The working tree was commit 48ebee9 with uncommitted changes, among them `cbcm.sweep_run` and `window.plan`, which the run used. The machine has 8 cores and was shared. Another `fimra bench cbcm` with 4 workers was running at the start and at the end of the run, and the load average over one minute was 2.17 at the start and 2.13 at the end.

The case was the 100 µm Metal2 pair as a 20-section ladder at typ (C 26.793 fF, R_w 44.0 Ω, R_sw 11077 Ω), planned at 4.35, 7.73, 13.7, 24.4 and 43.5 MHz. Both sides read C = 26.874 fF at every point, with the same digits to 0.00001 fF.

| Figure | Value |
| --- | --- |
| session load | 0.305 s |
| session run a point, mean | 0.335 s |
| process wall time a point, mean | 0.629 s |
| session analysis time a point, mean | 0.333 s |
| process analysis time a point, mean | 0.386 s |
| load time saved a point | 0.295 s |
| session sweep wall time | 2.063 s |
| session sweep wall over analysis | 1.240 |
| process sweep wall over analysis | 1.632 |

The session sweep is within its budget. Of the 0.40 s by which its wall time exceeds its analysis time, 0.305 s is the one load. A point runs in 0.12 to 0.58 s with the free step, so the 0.295 s saved a point is close to the session's own run time a point. A process's wall time exceeded its analysis time by 0.21 to 0.30 s (speed.csv).

The analysis time of the same point differed between the two sides by −21% to +51%, and the process's was the larger at four of the five points. The run was made once, so this spread is the only measure of its repeatability on the shared machine.

Not measured are the session's start-up (`ngSpice_Init`, which reads `.spiceinit` and loads the kit's OSDI models), the start of the worker process, and the other benches. Each process pays the start-up inside its wall time, while the session pays it once a worker outside its figures. The prediction for each bench that the Budgets section of the Fimra architecture asks for is not made here.
