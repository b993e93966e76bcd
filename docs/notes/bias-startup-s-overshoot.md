# bias: a 10 ns vdd ramp lifted the start-up node s above vdd

**Seen.** In benches/startup/startup.sh's 10 ns cases (every order; runs at ss and ff, -40 C,
with every internal node of harx_bias saved), the start-up detector's node s rose to
vdd + 0.61 V (1.87 V at ff) for some 10 to 20 ns right after vdd came up. s drives the gates of
the thin-oxide inverter XPSI/XNSI. Every other node on thin-oxide devices stayed within
0.11 V of vdd and vss. On 1 us ramps s rose to vdd + 0.12 V only (ff, -40 C): XNSK's 1 uA
carries most of the coupled current away as it comes.

**Cause.** XNSK, the weak sink on s, is a long device (0.5u x 40u, 20 um2 of gate) with its
gate on vdd: once its channel forms, about half of that gate capacitance couples vdd into s,
against only a few fF of gates and junctions on s. While vdd ramps, XPSM (its gate cs still
lagging) also pulls s up with vdd; when vdd stops, the coupled charge has nowhere to go but
XPSM's drain junction, which clamps s at about 0.6 V above vdd. XNSK's 1 uA then takes tens of
ns to bring s back down. The old netlist has the same XNSK and XPSM on s.

**Fix.** XCS, a cap_cmim of 18u x 18u (0.49 pF) from s to vss, divides the coupling down: with it
s never exceeds vdd by more than 2 mV in the same cases, and no thin-oxide node leaves the
rails by more than 27 mV. It slows s only a little where it matters: once Q1 conducts, XPSM's 8 uA lift s from
0.1 V to 1.0 V in about 40 ns (ss, -40 C), and the start-up still ends within 1 % of the final
current 0.66 us after the last supply is up in the worst case (figures in the header of
circuits/harx_bias.sp).

**Withdrawn, open again.** With XCS in, the whole lane's transient stopped on "timestep too
small" in the core's Q1 at tt and ff (docs/notes/lane-ff-bias-timestep.md), where the netlist
without it had run the lane through at tt and ss. XCS is out; the overshoot of s on 10 ns vdd
ramps stands open until a fix keeps s tracking vdd (a capacitor from s to vdd, or a smaller
XNSK gate, not yet tried). The startup figures in harx_bias's header are from the netlist with
XCS; the unit currents they give are those at the end of each case, where s has settled.
