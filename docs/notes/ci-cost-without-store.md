# CI's cost without the store of block runs

**Seen.** The design review's whole CI run on a quiet machine (8 cores, the store in place)
took 56.1 minutes of wall and 15,548 CPU s; the store is removed (benches share no results and
write no cache: docs/notes/model-bench-shared-runs.md), which puts back three sets of block
runs, about 3,300 CPU s. CI's aims: 60 minutes of wall and 3.5 CPU-hours (12,600 CPU s).

(Measurements follow in the sections below.)
