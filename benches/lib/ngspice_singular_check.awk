# ngspice_singular_check.awk: reads an ngspice log (stdout and stderr in one file, as the benches
# write it: ngspice -b deck > log 2>&1) and exits non-zero when a singular matrix was not
# resolved by ngspice's dynamic gmin stepping.
#
# A singular matrix in the first Newton attempt of an operating point is an error unless
# ngspice's dynamic gmin stepping then completes that operating point (its next note): the
# run's solution is then gmin stepping's, which converged (docs/notes/lane-ff-log-check.md).
# Any other singular matrix fails: gmin stepping failing, true gmin or source stepping after it,
# a transient starting, or no note at all.
#
# The log's order. ngspice writes its solver notes (the singular matrix, gmin stepping) to
# stderr, unbuffered, and the rest (the circuit's title, the node table, the models' OSDI
# debug lines) to stdout, which is block-buffered when it goes to a file: a stdout line reaches
# the log when its buffer is flushed, so it can land after stderr lines printed later than it,
# even in the middle of one of them, never before stderr lines printed earlier. The one note
# that ngspice prints on stdout before any analysis, "Note: No compatibility mode selected!"
# (at parse time), can therefore land between a singular matrix and gmin stepping's completion,
# and is no note on that operating point (docs/notes/bench-log-check-stdout-order.md). The
# other stdout lines read here ("Initial Transient", "No. of Data") are printed after the
# operating point, so they cannot land before its completion note.
# Usage: awk -f benches/lib/ngspice_singular_check.awk LOG
/singular matrix/ { open = 1; next }
open && /Dynamic gmin stepping completed/ { open = 0; next }
open && /^Note: No compatibility mode selected!/ { next }
open && /^(Note|Warning|Initial Transient|No\. of Data)/ && !/Starting dynamic gmin stepping/ { bad = 1 }
END { exit (bad || open) ? 1 : 0 }
