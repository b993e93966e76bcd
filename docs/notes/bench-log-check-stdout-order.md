# Bench log check: a stdout note read as the note after a singular matrix

**Seen.** `signoff sim signoff/harx.toml lane --corner ss` on the attempt-2 CTLE
(tests/cases/lane_perturb/ctle_att2.patch in a copy of the tree at commit cbe9e6d) ended after
its model phase: "lane: ngspice reported a singular matrix that gmin stepping did not resolve
on lane_op.sp". The operating point had converged: lane_op.log holds "Warning: singular matrix:
check node xfront.xcdr.xring.xs2.sf", "Note: Starting dynamic gmin stepping", later "Note:
Dynamic gmin stepping completed" and the whole node table, and the raw file and listing were
written.

**Cause.** The log is ngspice's stdout and stderr in one file (`ngspice -b deck > log 2>&1`).
ngspice writes its solver notes (singular matrix, gmin stepping) to stderr, unbuffered, and the
rest (title, node table, the OSDI models' debug lines) to stdout, block-buffered into the file:
a stdout line lands where its buffer is flushed, after stderr lines printed later than it (in
this log the completion note sits in the middle of an OSDI debug line). A deck with a singular
matrix in its own operating point and no stdout flush before it put stdout's parse-time "Note:
No compatibility mode selected!" between "Starting dynamic gmin stepping" and "Dynamic gmin
stepping completed", and the check (docs/notes/lane-ff-log-check.md) took that line for the
next note on the operating point. Checked on a four-element deck with a floating node
(stdout and stderr to separate files): the compatibility note goes to stdout, every gmin
stepping and singular-matrix line to stderr.

**Fix.** One check for the three benches that had it inline (benches/lane/lane.sh,
benches/model/model.sh, benches/iq/iq.sh): benches/lib/ngspice_singular_check.awk, the same
rules plus one: the parse-time compatibility note neither closes nor fails an open singular
matrix. Nothing else is loosened: a stdout line can only land later than printed, never
earlier, and the other stdout lines the check reads ("Initial Transient", "No. of Data") are
printed after the operating point, so they still fail a singular matrix that gmin stepping did
not complete. Tests: benches/lib/test_ngspice_singular_check.sh (CTest bench.singular_check),
ten logs including this run's order; the check before the fix fails that case.

**Runs with the fix** (2026-12-20, /work/runs/ss_stop, copies of the tree at commit 12b580d, the
commit of this fix; CTest bench.singular_check passes):
- Committed circuits, `signoff sim signoff/harx.toml lane --corner ss` (lane_ss_fix_committed):
  its lane_op.log has no singular matrix; the lane deck completed (30,465 time points, 110,952
  iterations) and every lane row is met at ss: 0 errors in 504 bits, 0 in 60 word bits, eye
  299.0 mV / 0.592 UI, clock wander 0.175 UIpp, 10.83 pJ/bit, Vce margin 0.284 V, model eye
  width error 5.68 %, 2.73 CPU s a bit.
- The attempt-2 CTLE (ctle_att2.patch on that copy; its model bench at 2 jobs instead of 3 so
  that the two lanes kept to three ngspice at once, a scheduling setting only),
  `signoff sim ... lane --corner ss` (lane_ss_fix_att2): its lane_op.log has the singular
  matrix and the interleaved note as above, the check passed it and the bench went on to write
  and start the lane deck. That run was then ended from outside it (its processes gone, no
  output) during the lane deck; the deck was run again in the same folder by a copy of the
  fixed lane.sh that reads the model phase's figures already there (lane_op again, its check,
  the lane deck, every measurement): completed, 30,451 time points, 110,847 iterations, 0 / 504,
  0 / 60, eye 358.1 mV / 0.689 UI, wander 0.166 UIpp, 10.83 pJ/bit, Vce margin 0.284 V, model
  eye width error 18.4 %, 3.05 CPU s a bit (the same points and figures as the run with the
  same check inline, docs/notes/lane-ss-att2-bias-stop.md, run 1).

**Not run.** The lanes at tt and ff, the model bench and the iq bench on their own, `make
lane-perturb` and `signoff run`. The fix only removes one way of failing, so a log that passed
the check before passes it now; the model bench's block runs in both lanes above passed it.
