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

**State.** Open. The every-corner lane rows stand in signoff/pending with the ff outcome of the
CI run; the lane bench's bound is 85 minutes so that a stalled ff run cannot hold CI past its
time.
