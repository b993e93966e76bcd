# Lane: Gear integration and a 10 ps step bound stop the transient within a nanosecond

**Seen.** Copies of the tt lane deck (build/h6/deck, ramp driver edges, reltol 1e-4) run
outside the benches, one change each against the 5 ps trapezoidal run that carried 14 ns:
- `.option method=gear maxord=2`: "Timestep too small; time = 4.53224e-10, timestep =
  6.25e-24";
- the largest step 10 ps in place of 5 ps: the same stop at 7.06447e-10 s.
Under Sparse and under KLU the stops fell at the same time to the last digit (the device that
ngspice named differed: harx_bias's xq1 under Sparse, the clock converter's xqdn under KLU),
so the solver is not the cause. Both runs had gone a third to three fifths of a nanosecond
past the ring's release at 0.1 ns, when the ring and the dividers start switching. In the KLU
runs, whose operating point had printed no warning, both stops came just after "The
temperature limiting function received NaN" (the kit's VBIC with self-heating; ngspice prints
it once a run, and the Sparse runs had printed it during their operating point already); the
four KLU runs with every node but the branch nodes held that carried 14 ns never printed it.

With harx_bias as in commit e193691 (XQ1, XQ2 and XQS at selft=0, XNSK 0.15u/12u: the ff
stop's fix), the 10 ps bound under KLU stopped the same way at 7.1364e-10 s, naming xq1 again,
which then had no thermal network: the name is the last device that did not converge, not
necessarily the cause.

**Cause (not traced).** A Newton iterate gives some HBT's temperature rise a value that is not
a number, and the time point never converges again: each step fails and is cut until the step
limit. The larger steps of Gear and of the 10 ps bound start Newton far enough from the
solution on the first fast edges for that to happen; which HBT is not known (ngspice names the
last device that did not converge).

**Fix.** None taken: the lane keeps trapezoidal integration and the 5 ps bound. With ramp
edges 45 % of its steps sit at that bound, so the bound would be a lever once the NaN is found.
