# Lane at ff: the run ended and the bench still failed

**Seen.** In the CI run of commit c945ae7 the ff lane ran its whole transient (22833 points),
then benches/lane/lane.sh's check of lane.log for error lines matched and the command exited
non-zero: no ff figure. A run at ff after the start sequence was in (signoff sim, build/signoff/
lane2_ff) stopped the same way in its second tuning deck, whose four transients had all run
and written their tables.

**Cause.** The check matched `Warning: singular matrix:  check node xring.xs2.sf`, which ngspice
prints when the first Newton attempt of an operating point (here the fourth tuning setting's,
band 1 at vfine 1.6 V) meets a singular matrix; ngspice then starts dynamic gmin stepping, which
completed, and the transient ran from that operating point. The check read every singular-matrix
line as an error, whatever followed.

**Fix.** The check now reads ngspice's own error forms (`error`/`fatal` at a line's start,
`aborted`, `simulation interrupted`, `timestep too small`, `op failed`), and a singular matrix
fails the run unless the very next note is ngspice's dynamic gmin stepping starting and then
completing that operating point. Any other singular matrix (gmin stepping failing, true gmin or
source stepping after it, or no note at all) still fails. The check is not loosened for any
other line, and each table a deck writes is still required.
