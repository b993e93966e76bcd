# bias: a 10 ns vdd ramp lifted the start-up node s above vdd

**Seen.** In benches/startup/startup.sh's 10 ns cases (every order; runs at ss and ff, -40 C,
with every internal node of harx_bias saved), the start-up detector's node s rose to
vdd + 0.61 V (1.87 V at ff) for some 10 to 20 ns right after vdd came up. s drives the gates of
the thin-oxide inverter XPSI/XNSI. On 1 us ramps s rose to vdd + 0.12 V only (ff, -40 C).
Scratch decks built as the startup bench builds its cases (package, 600 unit tails, 300 fF on
vbn, the same ramps; build/h5/st) gave the same at ff, -40 C on the netlist of commit b19c147:
s 0.61 V above vdd in all three orders, and the detector's mirror gate cs 0.11 V above vdd.

**Cause.** XNSK, the weak sink on s, was a long device (0.5u x 40u, 20 um2 of gate) with its
gate on vdd. As vdd rises past its threshold its channel forms, and the electrons of that
channel come from its source and drain: about half of its channel charge (some 0.2 pC at
full vdd, estimated from 20 um2 of thin oxide) is drawn out of s, against a few fF of gates
and junctions on s, so s is driven up until XPSM's drain junction clamps it about 0.6 V above
vdd. XNSK's one to three microamperes then take tens of ns to bring s back. The coupling from
s through XPSM's gate overlap lifted cs as well.

**First fix, withdrawn.** XCS, a cap_cmim of 18u x 18u (0.49 pF) from s to vss, divided the
charge down (s within 2 mV of vdd in the startup bench). It was taken out when the whole lane
stopped on "timestep too small" in the core's Q1 with it at tt and ff; the lane then stopped
without it as well, and later runs traced the stop to Q1's self-heating network, not to s
(docs/notes/lane-ff-bias-timestep.md).

**Fix.** XNSK is now 0.15u x 12u: the same drawn W/L, an eleventh of the gate area, so an
eleventh of the channel charge, and no capacitor on s. In the running state it sinks 1.1 to
3.1 uA over tt, ss and ff at -40, 27 and 125 C (the old device 1.2 to 3.4 uA), and s sits at
vdd - 0.04 to 0.08 V (operating points of harx_bias with 600 unit tails). Scratch runs of
the 10 ns cases, all three orders, tt, ss and ff at -40 and 125 C (18 cases, 3 us each): s at
most 0.9 mV above vdd and 21 mV below vss; every thin-oxide gate node of the core and the
start-up (pg, a, b, d1, nb, ts, o, cs, s, sb, ka, y) within 27 mV above vdd and 23 mV below
vss (the old netlist: s 0.61 V and cs 0.11 V above vdd at ff, -40 C). The 1 us cases at ss
and ff, -40 and 125 C, every order: s at most 0.02 mV above vdd (the old netlist: 0.08 to
0.12 V). The unit current at the end of each case is within 0.03 % of the old netlist's (the
selft change of docs/notes/lane-ff-bias-timestep.md). The startup bench at tt, ss and ff
started every case with the new netlist (figures in the header of circuits/harx_bias.sp).
