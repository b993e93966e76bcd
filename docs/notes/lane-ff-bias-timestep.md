# Lane at ff: "timestep too small" in harx_bias's core diode

**Seen.** The lane at ff (signoff sim, build/signoff/lane2_ff, schematic, the R1 200 ohm loop
filter, raised-cosine driver edges) converged its operating point (harx_bias in its running
state: s 1.174 V, sb 1.1 mV, pg 0.643 V) and stopped its transient at 19.66 ns: "Timestep too
small; time = 1.96625e-08, timestep = 6.25e-24: trouble with xfront.xbias.xq1" (the core's
diode-connected npn13G2v, with self-heating). The same deck had run at about 67 s/ns, slower
than tt (39 to 43 s/ns) and ss (about 49 s/ns).

**Tried.** Copies of that deck run to 21 ns outside the benches: with harx_bias's earlier
start-up (the PMOS pull XPS2, before the start-up fix of docs/notes/bias-startup-stuck-core.md)
the transient passed 21 ns at about 1.3 ns a minute; with the present start-up (XNSU, XPSI/XNSI,
XCS) it ran at about 0.8 ns a minute over the same stretch. The cause is not found: the start-up
detector's node s sits only 30 to 90 mV below vdd in the running state, so the bounce of vdd
through the package may reach the inverter XPSI/XNSI; that was not measured.

**Then at tt.** A whole CI run on a clean clone of bc14e33 (the same harx_bias, with ramp driver
edges) stopped the tt lane at 14.86 ns the same way ("trouble with xfront.xbias.xq1"), where the
runs without the start-up node's capacitor XCS (build/signoff/lane2_tt and lane2_ss) had carried
all their bits. A copy of the ff deck rerun outside the benches stopped at 1.96625e-08 s again,
to the last digit: the stop is deterministic, not a matter of load.

**Cause (not found).** XCS, 0.49 pF from the detector node s to vss, came in with the start-up
fix (docs/notes/bias-startup-s-overshoot.md), and was taken out again (commit 8dcad3e): the runs
with it had failed twice in two, the runs without it had carried their bits at tt and ss. The
whole CI run of 8dcad3e (without XCS, raised-cosine edges) then stopped the ff lane at
20.2575 ns the same way ("trouble with xfront.xbias.xq1"), so at ff the stop does not need XCS.
What is left in common is the start-up's pull on the gate line (XNSU, gated by the inverter
XPSI/XNSI from s, which sits 30 to 90 mV below vdd): a bounce of the die's vdd through the
package may turn XPSI on and let XNSU pull pg while the lane runs. The first cut's bias, whose
pull was the PMOS XPS2, ran the ff lane's transient to its end in the CI run of c945ae7, and a
copy of the ff deck with it passed 21 ns. Next: plot s, sb, pg and the die's vdd up to the
stop, and, if XNSU is pulled on, give the detector hysteresis or a filtered vdd.

**State.** Open: the ff lane gives no figure. The lane bench's bound is 80 minutes, so that a
slow or stalled ff run cannot hold CI past its time.
