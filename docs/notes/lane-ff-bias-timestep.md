# Lane at ff: "timestep too small" in harx_bias's core diode

**Seen.** The lane at ff converged its operating point and stopped its transient with
"Timestep too small ... trouble with xfront.xbias.xq1" (the core's diode-connected npn13G2v,
with self-heating): at 19.66 ns with the start-up node's capacitor XCS, at 20.2575 ns without
it (the whole CI run of 8dcad3e); a tt lane with XCS stopped the same way at 14.86 ns, where
the tt and ss lanes without it had carried all their bits. The ff stops came back to the
last digit when their decks were rerun.

**Measured** (copies of the ff lane deck that signoff wrote for the commit before this fix,
build/h5/, ngspice-45, `rusage everything` after each transient; the times are its analysis
times, each run on a core of its own of a machine shared with other runs):
- The unchanged deck with harx_bias's nodes saved (die vdd and vcc inside the package, s, sb,
  pg, cs, the core's nodes, XQ1's thermal node) stopped at 2.02575e-08 s again: 7212 points,
  862 s of analysis, 1414 Newton iterations spent on the last point, the step cut from 5 ps to
  6.25e-24 s. Saving nodes does not move the stop.
- Nothing in harx_bias moves towards the stop. From 1 ns to the last point: die vdd 1.234 to
  1.281 V, die vss -8.7 to +14.3 mV (the CMOS edges through the package), s 1.060 to 1.268 V,
  sb -49 to +67 mV (so XNSU stays off and the start-up never pulls pg), pg 0.618 to 0.664 V
  (following vdd through XCC), a 0.766 to 0.773 V, XQ1's collector current 4.0 to 11.7 uA,
  its thermal node 0.0282 to 0.0284 K above ambient. The last three steps before the stop are
  5 ps steps (the bound) as vss starts to rise on an edge.
- `show` of XQ1, XQ2 and XQS after the stop gives NaN for every quantity (vbe, ic, p, the
  capacitances) of all three. The same deck stopped at 20.257 ns by `stop when` and shown
  there gives normal values (XQ1: vbe 0.7671 V, ic 6.68 uA, p 5.13 uW); resumed, it took a 1 ps
  step to 20.2585 ns and went on. So the stop is one Newton attempt (a 5 ps step into an edge)
  whose iterate turns NaN; every smaller step after it fails as well, so ngspice does not
  recover from it.
- The kit's HBT model prints "The temperature limiting function received NaN" once in every
  lane's operating point (followed by gmin stepping, which completes). An operating point of
  harx_bias alone with 480 unit tails prints it too, at -40, 27 and 125 C, and stops printing
  it only when every HBT has its self-heating off (selft=0): the model's thermal iterates do
  reach NaN in this circuit.
- Controlled pair at the same instants (the trajectory of the rest of the lane is the same to
  about 1 mV in each): the deck with the new start-up detector alone (XNSK 0.15u x 12u, see
  docs/notes/bias-startup-s-overshoot.md) stopped at 1.96625e-08 s, the instant of the XCS run,
  naming XQ1 again (689 s of analysis); the same deck with selft=0 on XQ1 alone passed 19.66
  and 20.26 ns and ran to the 21 ns it was given (526 s); with selft=0 on XQ1, XQ2 and XQS it
  ran to the 30 ns it was given (10751 points, 283 rejected, 1378 s of analysis).

**Cause.** The self-heating network of XQ1 in the kit's VBIC model: with it, a Newton attempt
of a 5 ps step at the start of a supply edge ends in a NaN iterate, and with it off (nothing
else changed) the same attempts converge. Which quantity turns NaN first, and why in XQ1 and
not in another self-heated HBT, was not traced inside the model. XQ1 dissipates 5 uW at ff,
-40 C, so its thermal network is a numerical burden without a physical effect (0.03 K).
(Earlier readings in this note suspected the start-up's pull on pg: the saved waveforms show
it off throughout. The earlier start-up with the PMOS pull ran the ff lane through in the CI
run of c945ae7 with the same XQ1: the stop depends on where the steps fall, not on the
start-up.)

**Fix.** selft=0 on the core's three low-power HBTs, XQ1, XQ2 (8 units) and XQS, which
dissipate 7 uW or less each and whose self-heating is 0.036 K or less (0.004 K for XQ2's
units) over tt, ss and ff at -40, 27 and 125 C: switching it off raises the unit current by
0.02 to 0.03 % and vbn by 0.05 mV (header of circuits/harx_bias.sp).
XQ2 and XQS follow XQ1 so that the 1:8 pair and the detector's copy of Q1 stay alike. Every
other HBT of the lane keeps its self-heating (the unit tails dissipate about 0.15 mW, XQH
1.6 mW). The ff copy with the new harx_bias ran to 30 ns; a tt copy ran its first 25 ns
(figures in the header of circuits/harx_bias.sp).

**State.** The whole lane ran through at tt, ss and ff with this netlist (the integration runs
build/signoff/int_tt, int_ss and int_ff of the lane bench: every bit carried, every lane row met
at each corner, README); before them the copies ran 30 ns (ff) and 25 ns (tt) of the 68.3 ns
transient. A NaN iterate in any other self-heated HBT would stop a run the same way, and
ngspice reports it against whichever device it names last: a stop naming another device
needs the same test (its thermal node off in a copy, nothing else changed) before any fix.
