# bias: harx_bias stayed in its off state at slow MOS and cold

**Seen.** From power-up ramps of both supplies (10 ns to 100 us, either supply first), harx_bias
with slow MOS at -20 C and colder and vdd = 1.14 V ended with a = b = 0.30 V and s = 0: the
reference core never turned on, and the unit tails ran at 26 to 30 uA in place of 90 uA. A run
of benches/startup/startup.sh on the old netlist at ss, -40 C gave 26.22 uA in all nine cases
(vcc first, vdd first, both together; 10 ns, 1 us and 100 us ramps), vbn at 0.860 V. The same
circuit started in earlier runs at ss at 0, 27 and 125 C, and at tt, ff, sf and fs.

**Cause.** The current-mode bandgap has a second equilibrium with Q1 and Q2 off: both R1 legs
then carry the same current, a equals b, and the OTA is content. The start-up detected the
state correctly (XQS copies Q1's current; with Q1 off, s stays low) but its pull on the gate
line was a PMOS, XPS2, with its gate at s = 0 V, its source on pg and its bulk at vdd. A PMOS
can pull its source only to about |Vtp| above its gate, and with the bulk 0.6 V above the
source its threshold rises further: pg stopped at about 0.53 V. At slow MOS and -40 C the core's
PMOS at Vsg = 1.14 - 0.53 = 0.61 V conduct too little to lift a past Q1's Vbe (0.78 V there);
the running core sits at pg = 0.44 V there.

**Fix.** The pull on pg is now an NMOS, XNSU (thick oxide, 1u/0.45u, source at vss), gated by
sb = not(s) from a small inverter (XPSI/XNSI). While Q1 is off, sb is at vdd and XNSU pulls pg
down: the core's PMOS turn on harder, a and b rise past a Vbe, Q1 conducts, XQS lifts s to near
vdd, sb falls to vss and XNSU turns off. With s at either rail neither the inverter nor XNSU
conducts (leakage only), and XNSU touches only pg.

A thin-oxide 1u/1u NMOS in XNSU's place was tried first. It started every case of the startup
bench at tt, ss and ff at -40 and 125 C too, but its off-state leakage (31 nA at ff, 125 C, from
an operating point of the device alone) raised the unit current by 0.27 % at ff, 125 C. The
thick-oxide device leaks 69 pA there; with it, the unit current at the operating point is the
old netlist's within 0.001 % (tt at 27 C; ss and ff at 125 C; ff at -40 C).

The new bench startup (benches/startup/startup.sh, row bias_startup) runs the nine power-up
cases at -40 and 125 C at every corner; its figures are in the header of circuits/harx_bias.sp.
benches/blocks/bias.sp at tt gives vbn = 0.9486 V and 99.74 uA, as before the change.
