# Lane: with ramp driver edges the tt lane stopped at 65.46 ns in harx_bias (first bias)

**Seen.** A whole-window copy of the tt lane deck (build/h6/runs/full_klu_ramp: harx_bias as
committed at b19c147, its XQ1 with the kit's self-heating network; ramp driver edges; KLU from
the Sparse operating point) stopped at 65.464 ns, 2.4 ns before its end: "Timestep too small;
time = 6.5464e-08, timestep = 6.25e-24: trouble with xfront.xbias.xq1". The same deck with
raised-cosine edges (full_klu) and under Sparse (full_sparse) ran the whole 68.3 ns. It is the
stop that docs/notes/lane-ff-bias-timestep.md records at ff (20.26 ns) and, with ramp edges
and the start-up capacitor, at tt (14.86 ns), naming the same device; whether a run meets it
depends on the step sequence.

**Cause (not isolated).** harx_bias's core diode XQ1 with the kit's self-heating network is
the suspect that the ff note names.

**Fix.** None here. The bias of commit e193691 (XQ1, XQ2 and XQS at selft=0, XNSK
0.15u/12u) in the same deck with ramp edges under KLU (build/h6/runs/tt2_full_klu_ramp) ran
the whole 68.3 ns, as did its raised-cosine twin (tt2_full_klu). One whole run is not proof
that the stop is gone: the ramp edges wait for the lane bench's own runs at tt, ss and ff on
that bias before they go back into harx-meas prbs7.
