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
