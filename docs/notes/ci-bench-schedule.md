# CI: the model benches' 20-minute bound beside the lanes' own block runs

**Seen.** The whole `.ci/run` on a clean clone of commit 220bae2 (the static HBT
rises, the lane under KLU, the model bench at one tuning run a band and NJOBS 2), 04:18 UTC:
signoff started the three lanes at 04:21 and the three model benches at 04:24, each running
the same block runs (the lane starts with the model bench's script), beside the iq samples: 14
ngspice runs on 8 cores (load 17). At 04:29, 5.5 minutes into the model benches, none of
their 20 block runs had ended (a tuning run is 105 to 120 CPU s; at about half a core each, 4
minutes of wall): on that course the block runs alone would take about 19 minutes (1,250 CPU
s at two at a time on half a core each) and the link model 2 to 3 more, past the bench's
20-minute bound. The run was ended there.

**Cause.** Six copies of the same block runs (three model benches, three lanes' first phase)
at one priority: the model benches, whose bound is 20 minutes, get the same share of the CPU
as the lanes' first phase, whose bench has 100 minutes and spends most of them afterwards in
one single-threaded transient.

**Fix.** benches/lane/lane.sh runs its model phase at nice 10: the model benches and the
other benches take the CPU first, and the lanes' block runs use what is left, then run at
full speed once the model benches are done. Nothing but the order of CPU sharing changes (no
count, bound, tolerance or figure). The next whole run's bench times are in the README.
