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

**Cause (likely, not proven).** XCS, 0.49 pF from the detector node s to vss, came in with the
start-up fix (docs/notes/bias-startup-s-overshoot.md). s is pulled up by the mirror XPSM and sits
30 to 90 mV below vdd; held to vss by XCS it no longer follows a bounce of the die's vdd, which
then appears across the gate of the inverter XPSI that drives XNSU's gate, and XNSU pulls the
core's gate line pg. The runs with XCS failed twice in two; the runs without it ran through twice
in two. Not yet checked by plotting s, sb and pg up to the stop.

**Fix.** XCS is out (the s overshoot on 10 ns vdd ramps is open again). The lane bench's bound
is 80 minutes, so that a slow or stalled ff run cannot hold CI past its time.
