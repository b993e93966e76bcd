# layout: the kit's DRC printed zero while its first table had violations

**Seen.** The first drawn harx_ring_stage, checked alone with the kit's deck (run_drc.py,
`--no_density`), was read as clean: every per-rule line said "0 error(s)" and the last count was
"Number of DRC errors for maximum rule set: 0". signoff's drc check of the same GDS then failed on
M1.b (12), TM1.a (6) and TM1.b (2).

**Cause.** run_drc.py runs two tables, main and then maximal, and prints a count for each rule
only in the maximal run; the main table's violations appear only in its line "Violated rules are
: {...}" and its report database. The per-rule lines that were read belong to the maximal run.

**Fix.** Read the "Violated rules" line of both runs (or the .lyrdb), and take signoff's drc
check (`signoff run CONFIG --only drc,lvs`) as the verdict; both agree on the stage now.
