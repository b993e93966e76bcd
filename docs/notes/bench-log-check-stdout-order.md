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
