# CI: idle cores in the fault phase, the flow beside the lanes' model runs, the serial ends

**Seen** (the whole CI run of 80a83e7, 109.9 minutes; its run folders' times). signoff's spec
check runs eight bench processes at once: the three lanes held three slots for their whole 63
to 72 minutes, the three model benches three more for 21 to 24, and the startup, iq, word and
logic benches and the flow went through the other two one after another, so the flow started
20 minutes in (07:02) and ran to 07:26 at nice 0 (1,305 s of wall, 2,316 CPU s: 1.8 cores)
while the lanes' model phases (nice 19) made their block runs, 07:03 to 07:25. In the fault
check the fault ring_band_bit's model benches ran tt and ss side by side (16.6 minutes) and
then ff alone on an otherwise idle machine (16.7 minutes): at NJOBS 4 its eight tuning runs
went in two waves (08:10:55 to 08:19:55) with 4 of 8 cores idle, its ripple runs (5.6 minutes)
with 6 idle. The tests (133 s) came before signoff, harx_ring.toml's run (1.8 minutes) after.

**Fix** (nothing but the order and overlap of the work changes: no count, bound, tolerance,
deck or figure):
- benches/model/model.sh starts a fifth to eighth run at once while the machine has half a
  core or more idle over one second (/proc/stat), never fewer than NJOBS 4. A count of runnable
  tasks at one instant (/proc/loadavg) was tried first and started no fifth run on an idle
  machine (the new runs' shells count as runnable right after their start); `nproc` printed 1
  under signoff, which sets OMP_NUM_THREADS=1 (nproc obeys it), until the script took the core
  count without the OpenMP variables; with a whole idle core as the bar, seven runs started and
  not the eighth (what took the rest of the core was not measured). In the CI run of d7715ee
  (each run's ngspice.pid and cpu.txt times) no model bench and no lane's model phase in the
  spec check ran more than 4 at once; in the faults ring_band_bit's model benches ran 6 at most
  at tt, 4 at ss and 8 at ff. Alone at ff (`signoff sim ... model --corner ff` in /work/main, 12:55): the
  eight tuning runs in one wave, 4.4 minutes; the ripple runs 4.6 minutes after the pick.
- The lane's model phase (model.sh `lane`) runs no pushing runs (the four of vcc and vdd +-
  their steps: pushing.txt, the bench `model`'s rows pushing and pushing_vdd, which neither
  the training nor the eye reads: the ripple term is ripple.txt's); harx-model --figures lane
  reads no pushing.txt (test model.binary.lane_figures: the same hand-over and eye without it,
  and the whole run fails without it). The lanes' block runs in the CI run of d7715ee: 1,995 /
  1,867 / 2,562 CPU s at tt / ss / ff against 2,349 / 2,238 / 2,858 in that of 80a83e7, in the
  spec check's busiest stretch.
- flow/flow.sh renices itself to 19: beside the lanes' model runs it takes an equal share a
  thread instead of two cores first.
- `make test` runs the tests and harx_ring.toml's signoff beside harx.toml's, their output held
  in build/ci/ and printed after it.

**Tried and dropped.**
- The ripple runs in four of 19.5 ns (7 ns settle, 12.5 ns read, the k-th's ripple 12.5 k ns
  later in its phase) instead of two of 32 ns: on the CI run's pick decks, run eight at once
  on an otherwise idle machine, the four took 767 / 967 CPU s at ss / ff against 581 / 782 for
  the two in that CI run's spec check, a busier machine (each run has its own 7 ns of
  settling), and the figure moved: ss 84.3 against 86.9 MHz/V, ff 18.1 against 21.2 MHz/V
  with its phase at -167 against +150 deg (more of the fit in the first 20 ns after the start,
  where the free ring still settles). Not kept.
- The jitter tolerance's two searches in two threads of harx-model: on the CI run's ff blocks
  the figures and comments were the same, but the run took 80.8 s of wall and 142 CPU s
  against 90 s and 90 s in one thread (the Verilated logic in two threads at once); 9 s of
  wall for 52 more CPU seconds. Not kept.

**Result** (the whole CI run of d7715ee: `.ci/run` on a clean clone at a new path, empty HOME,
nothing else running, 2026-12-22 13:45:31 to 15:21:24, exit 0): **95.9 minutes and 8.90
CPU-hours** (user 31,750 s, system 296 s) against 109.9 and 9.63 for 80a83e7; SIGNOFF PASS harx
(spec 31 of 31 in 4,017 s, faults 3 of 3 in 1,689 s) and SIGNOFF PASS harx_ring; every figure of
the lanes and the model benches printed as in the run of 80a83e7 (the three lanes' figures but
their cost and the pushing lines that the lane no longer prints, compared line by line; the ff
model bench's every figure and block file in a bench run of 5cb5aad). The spec check started
0.8 minutes in (2.9); the lanes' model phases ended 34.8 / 35.7 / 38.9 minutes into it at ss /
tt / ff (39.6 / 40.0 / 42.6), the lanes 59.8 / 61.9 / 66.8 of 100 minutes (63.0 / 65.5 / 71.7);
the model benches 19.3 / 19.4 / 21.8 of 40 (20.5 / 20.7 / 23.4); the flow, started 20 minutes
into the spec check as before, 29.4 of 75 (23.7); the spec check 67.0 (71.7). Faults 28.2 (33.5): ring_band_bit's tt and ss model benches side by side
13.8 and 14.7 minutes (16.6), then ff 14.1 (16.7): it started while ss's last runs were still
going, so seven tuning runs started at once and the eighth when the first ended (6.9 minutes for
the tuning), then 5.3 for the ripple runs and 1.9 for the link model. The tests took 3.7
minutes beside the spec check (2.2 alone), harx_ring.toml's checks 168 s together. Still open: the
project's aim of 60 minutes and 3.5 CPU-hours (ci_cost in signoff/pending).
