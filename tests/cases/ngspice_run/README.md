# ngspice logs for the tests of benches/lib/ngspice_run.sh

Each file is a log in the form that `ngspice -b deck > log 2>&1` writes (stderr's solver notes where they
were printed, stdout's lines where its buffer was flushed), in the forms of
ngspice-45's logs on this machine; benches/lib/test_ngspice_run.sh gives them to a stub ngspice.

| file | what it holds | the checks |
|---|---|---|
| clean_sparse.log | an operating point and a transient under Sparse | pass (Sparse) |
| clean_klu.log | the same under KLU | pass (KLU) |
| gmin_dynamic.log | KLU: a singular matrix, dynamic gmin stepping completed | pass; refused under --any-singular |
| gmin_noopiter.log | KLU with `.option noopiter`: dynamic gmin stepping from the start, no singular matrix | pass |
| gmin_true.log | KLU: a singular matrix, dynamic gmin stepping failed, true gmin stepping completed, the transient ran | refused |
| op_failed.log | KLU: the transient's operating point failed through gmin and source stepping | refused |
| timestep.log | Sparse: "timestep too small", the transient aborted | refused |
| unfinished.log | Sparse: a transient started and the log stops (exit code 0) | refused (an analysis that did not finish) |
| noise_aborted.log | KLU: .noise under KLU, "noise simulation(s) aborted" (exit code 0) | refused |
| measure_failed.log | Sparse: a .meas that failed | refused |
| klu_element.log | KLU: "KLU mode cannot create a new element", no analysis | refused |
| no_analysis.log | the title and notes, no analysis | refused |
