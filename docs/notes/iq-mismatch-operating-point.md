# iq: the ring deck's operating point failed under mismatch

**Seen.** The first cut of benches/iq/iq.sh (the ring with its lane loads: the PD, the first
divider and its buffer, the charge pump's input followers, harx_bias, the package; the ring
held by ring_en low for the operating point, as in the lane's tuning deck) converged at tt
without mismatch (`--samples 0`: 4.98 GHz, I/Q 0.045 degrees). With `--samples 10` at tt, 9 of
the 10 samples lost the operating point: direct Newton, dynamic and true gmin stepping, source
stepping and the transient operating point all failed, "Transient op failed, timestep too
small ... trouble with xbias.xq1", every node NaN. Sample 9 converged. The message "The
temperature limiting function received NaN" in those logs is not the cause: harx_bias alone
prints it with and without mismatch and converges.

**Cause.** The failure of docs/notes/ring-op-convergence.md: harx_bias has two DC states, and
in a deck of this size Newton's path from the default start is chaotic; the ring's hold makes
the ring's own DC problem well posed, not the bias's. Mismatch moves the start and the path.
harx_bias alone converges with mismatch (tt seed 1: vbn 0.9557 V; the fit of
benches/blocks/ring_loads.sp gives 0.9486 V at tt without mismatch).

**Tried.** Holding the bias's six core and output nodes with `.ic` at their values without
mismatch (benches/blocks/ring_loads.sp's fit): the operating point converged (true gmin
stepping), but vbn then crept from 0.9459 V to 0.9487 V over 7 ns on its way to the sample's
own 0.956 V: a bias still settling under the measurement. A first run with that `.ic`,
then a second with `.nodeset` on the 2,158 node voltages of the first's solution (tt seed 1):
direct Newton and both gmin steppings failed, source stepping converged (vbn 0.9561 V); source
stepping starts from zero supplies, where either bias state can be reached, so it was not
taken.

**Fix (bench side).** The bench runs harx_bias alone first (same header, so the same seed,
same package and supplies) and the ring deck holds vbn, a, b, pg, y and x at that run's values
with `.ic`, for the operating point only. harx_bias is the first instance that draws in both
decks, so both give its devices the same draws: the areas of xq1, xqs, xqh and the delvto of
xpa, xn1, xnsu agreed to six digits (tt seed 1). Only vbn's load differs: over the window vbn
sits 0.33 to 0.36 mV above the bias run's value at tt, 0.55 to 0.67 mV below it at ss and
0.43 to 0.46 mV above it at ff. The bench fails if that shift exceeds 3 mV (a bias that left
the held state, or other draws) or if the bias run's vbn is below 0.5 V (its off state). With
it every sample of `--samples 10` at tt, ss and ff converged (dynamic or true gmin stepping),
and the same deck without mismatch gave 4.980 GHz and 0.062 degrees at tt.

**Open.** A deck whose instance order puts another drawing instance before harx_bias gives the
bias other draws than its run alone; the shift check then fails the run rather than hiding it.
The DC problem of a large deck with harx_bias stays ill posed
(docs/notes/lane-operating-point.md): a start-up aid in the bias that leaves no off-state
solution would remove the need for the hold.
