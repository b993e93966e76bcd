# CI: the model benches' 20-minute bound beside the lanes' own block runs

**Seen.** The whole `.ci/run` on a clean clone of commit 220bae2 (the static HBT
rises, the lane under KLU, the model bench at one tuning run a band and NJOBS 2), 04:18 UTC:
signoff started the three lanes at 04:21 and the three model benches at 04:24, each running
the same block runs (the lane starts with the model bench's script), beside the iq samples: 14
ngspice runs on 8 cores (load 17). At 04:29, 5.5 minutes into the model benches, none of
their 20 block runs had ended (a tuning run is 105 to 120 CPU s; at about half a core each, 4
minutes of wall): on that course the block runs alone would take about 19 minutes (1,250 CPU
s at two at a time on half a core each) and the link model 2 to 3 more, past the bench's
20-minute bound. The run was ended there (but see below: its signoff process was not).

**Cause.** Six copies of the same block runs (three model benches, three lanes' first phase)
at one priority: the model benches, whose bound is 20 minutes, get the same share of the CPU
as the lanes' first phase, whose bench has 100 minutes and spends most of them afterwards in
one single-threaded transient.

**Fix.** benches/lane/lane.sh runs its model phase at nice 10: the model benches and the
other benches take the CPU first, and the lanes' block runs use what is left, then run at
full speed once the model benches are done. Nothing but the order of CPU sharing changes (no
count, bound, tolerance or figure). The next whole run's bench times are in the README.

## A run that was not ended, and what it did to the next

**Seen.** The run above was ended by stopping the processes whose command lines named its
clone's folder; its `signoff run` process (`signoff run signoff/harx.toml`, started in that
folder, naming it nowhere on its command line) went on. The clone was removed and made again at
the same path, and the next whole run (commit 29724ac, 04:30) started there. The old signoff
kept launching its benches into build/signoff/harx of the new clone beside the new run's, until
it failed on a sample folder that the new run had emptied ("signoff itself failed
(FileNotFoundError ...)", SIGNOFF FAIL, about 04:50), and its output went into the same log
file as the new run's. So the run of 29724ac shared its machine and its folders with another
run for its first 20 minutes: its model benches' times (16.3 / 15.2 / 17.6 minutes at tt / ss
/ ff, at 2 jobs) were measured under that extra load, and none of its figures is taken as a
result. It was ended at 05:09 (every process whose working folder lay in the clone).

**Fix.** The next whole run is made in a clone at a new path, started after checking that no
process has its working folder in an earlier clone; a run is ended by every process whose
working folder lies in its clone, not by command lines.

## nice does not reach across sessions

**Seen.** In the whole run of commit a560ce4 (05:11, a clean clone at a new path, started in a
session of its own), five lane transients of the perturbed cases started by hand at nice 19 in
another session took 86 % of a core each while the model benches' runs at nice 0 got 31 %
(ps, 05:22, ten minutes into the spec check; load 25): with the kernel's autogroup scheduling
(sched_autogroup_enabled = 1) nice weighs processes only within their session's group, and
each session's group gets an equal share. The five were stopped at 05:22. Within signoff's own
run the lanes' model phases at nice 10 did yield (4 to 5 % of a core each against 31 %).

**Cause of the earlier runs' slowness too.** The perturbed lanes of `make lane-perturb`, at
nice 19 in their worker's session, shared the machine the same way with the runs of 220bae2
and 29724ac.

**Rule.** Nothing else runs while a whole CI run is measured; nice is no way to keep other work
out of its way.

## The lanes' model phase at nice 10: dropped with the store, back without it

For a while the lane's model phase did not run at nice 10: the model bench's script made its
block runs once for each set of inputs and the lane at the same corner reused them. That store
was removed (benches share no results and write no cache: docs/notes/model-bench-shared-runs.md),
so the six copies compete again. The lane's model phase is back at nice 10 (benches/lane/
lane.sh), for the reason above: the bench `model` takes the CPU first, the lanes' phases what
is left (docs/notes/ci-cost-without-store.md).
