# Lane: the Sparse operating-point run failed its first time point at ss

**Seen.** In the whole CI run of commit 35be8f3 the ss lane stopped before its lane deck:
lane_op.sp, the Sparse run that gives KLU its start (`tran 1f 2f`), printed "Timestep too
small; initial timepoint: trouble with xfront.xbias.xqs" after its operating point and 114 s
of failed steps, so the bench exited 1 and none of the lane's rows had a figure at ss. At tt
and ff (the runs of the KLU work) the same run had passed.

**Cause.** ngspice's first step is min(tstop / 100, tstep) / 10: 2e-18 s for `tran 1f 2f`,
against 1e-13 s for the lane's own `tran 1p 68.3n 0 5p`. At 2e-18 s every capacitor's companion
conductance is 5e4 times larger than at the lane's first step, and the ss Newton iteration of
the first point did not converge, naming harx_bias's xqs as the stops of
docs/notes/lane-ff-bias-timestep.md do (whether it is the same NaN iterate was not checked);
the operating point itself had converged.

**Fix.** lane_op.sp runs `tran 1p 100p 0 5p`, the lane's step settings, whose first step is the
lane's 0.1 ps; only its first point (t = 0, the operating point with the deck's .ic) is read.
On the failed run's own ss deck (build/signoff/harx/spec/lane/ss/lane_op.sp of that CI clone,
the tran line alone changed) it ran to 100 ps in 23 s with 30 points.

**Later.** The KLU start left the lane bench with that CI run (its tt lane met the numerical
stop of docs/notes/lane-ff-bias-timestep.md); the fix stands for its return.
