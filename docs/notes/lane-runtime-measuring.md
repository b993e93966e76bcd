# Lane: CPU seconds move with the machine's load; counts do not

**Seen.** Two runs of one copy of the tt lane deck (build/h6/runs/base and base2, Sparse,
0 to 10 ns, the same 2,549 + 1,959 time points and 10,127 + 7,673 Newton iterations to the
unit) took 23.8 and 21.1 ms an iteration to 6 ns and 23.2 and 18.1 ms from 6 to 10 ns; the
run with ramp driver edges, started while fewer other simulations ran, took 14.9 ms an
iteration on the same matrix, its factoring 4.5 ms against 8.8 ms; the whole 68.3 ns of the
same deck, later in the day, 13.5 ms (24.2 s/ns, 2.46 s/bit, where the first 14 ns had run at
39 to 45 s/ns). The machine's eight cores
were shared with up to eight other ngspice runs, and `rusage` counts the process's own CPU
time, which grows when the shared cache and memory are contended (the guest showed no steal
time).

**Fix (how the levers were measured).** A lever that leaves the matrix and the devices as they
are (driver edges, step, tolerances, integration method) is judged by its time points and
Newton iterations over the same window; a lever that changes the cost of an iteration (the
solver) is run side by side with its reference, both started together, and judged by the ms
an iteration of both. CPU seconds are quoted with the runs they came from.

**ngspice traps met while measuring.**
- `stop when time > T` holds for every later time point: after `resume` the run stops again
  at the next point. `delete all` after each stop, then the next `stop when`, then `resume`.
  With that, `rusage everything` at each stop gives cumulative figures from which each
  window's figures are the differences. A stop is not quite free: against the same deck run
  to its end without stops (build/h6/runs/full_sparse), the run with stops at 6 and 10 ns was
  identical up to 10 ns and parted from there by at most 2.5 mV and 0.1 ps on the key nodes
  (why the stop at 10 ns moved the step sequence and the one at 6 ns did not was not traced).
  Every lever was therefore run with the same stops as its reference.
- `rusage everything` prints "Transient analysis time" (CPU) and "Total elapsed time" (wall);
  the operating point's share is "Total analysis time" less the transient's.
- Batch mode writes its progress as "Reference value" lines joined by carriage returns:
  read the log with `tr '\r' '\n'` or grep for the figures' names.
