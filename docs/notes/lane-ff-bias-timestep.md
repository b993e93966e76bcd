# Lane at ff: "timestep too small" in harx_bias's core diode

**Seen.** The lane at ff converged its operating point and stopped its transient with
"Timestep too small ... trouble with xfront.xbias.xq1" (the core's diode-connected npn13G2v,
with self-heating): at 19.66 ns with the start-up node's capacitor XCS, at 20.2575 ns without
it (the whole CI run of 8dcad3e); a tt lane with XCS stopped the same way at 14.86 ns, where
the tt and ss lanes without it had carried all their bits. The ff stops came back to the
last digit when their decks were rerun.

**Measured** (copies of the ff lane deck that signoff wrote for the commit before this fix,
build/h5/, ngspice-45, `rusage everything` after each transient; the times are ngspice's
analysis times, each run on a core of its own of a machine shared with other runs):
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
- Pairs at the same instants (up to 19.6 ns the unchanged deck and the one with the new
  detector agree within 1.6 mV on the die's rails and vbn): the deck with the new start-up
  detector alone (XNSK 0.15u x 12u, see
  docs/notes/bias-startup-s-overshoot.md) stopped at 1.96625e-08 s, the instant of the XCS run,
  naming XQ1 again (689 s of analysis); the same deck with selft=0 on XQ1 alone passed 19.66
  and 20.26 ns and ran to the 21 ns it was given (526 s); with selft=0 on XQ1, XQ2 and XQS it
  ran to the 30 ns it was given (10751 points, 283 rejected, 1378 s of analysis). The pair is
  not a clean one: switching XQ1's network off raises vbn by 0.05 mV, which moves every tail
  of the lane and so the step sequence. A cleaner one: XQ1's network off and its temperature
  held at its operating point's rise instead (selft=0 dtemp=0.0282891; in a one-device check
  its Vbe came within 1.3 uV of the self-heated device's, against 35 uV without dtemp), the
  new XNSK as in the stopped deck: it passed 19.66 and 20.26 ns. That run was ended from
  outside at 20.40 ns (twice, while the machine ran other lanes), before its waveforms were
  written, so its trajectory was not compared with the stopped one.
- The name is not the origin. ngspice names the last device that failed to converge: a tt
  copy with a 10 ps step bound under KLU stopped the same way naming xq1 after its network
  had been switched off, and a copy under KLU named the clock converter's xqdn where Sparse
  named xq1 (docs/notes/lane-runtime-step-limits.md).
- The count of stops at the 5 ps bound. With XQ1's network on: the ff stops at 20.26 ns and
  19.66 ns (twice: with XCS, and with the new XNSK alone), tt at 14.86 ns (XCS, ramp driver
  edges) and at 65.46 ns (ramp edges, docs/notes/lane-runtime-ramp-bias-stop.md), against
  whole runs at tt and ss. With it off: no stop in the ff copies above (21 ns, 30 ns), nor in
  a whole ff copy with XQ1 alone off (68.3 ns: 24551 points, 1687 s of analysis; harx-meas
  on its tables gave 0 errors in 504 bits and 0 in 64 word bits, eye 513.5 mV and 0.884 UI,
  clock wander 0.114 UIpp), nor in tt copies of 25 ns (XQ1 alone off: 557 s; all three off:
  737 s; the netlist before: 624 s, each with 10414 to 10433 points), nor in the whole
  integration lanes at tt, ss and ff with all three off (README).
- Matrix order. With all three off, the ff 30 ns and the tt 25 ns copies ended with 54,508 and
  39,696 fill-in non-zeroes (the matrix was reordered during the run: a slower factorization,
  264 s against 188 s at tt); with XQ1 alone off, 17,623 (ff, whole run) and 18,716 (tt), as
  with the netlist before (17,707 and 18,240).

**Cause.** A Newton iterate in which some HBT's temperature rise turns NaN, in the kit's VBIC
model with self-heating; after it no smaller step converges. (In the ngspice source read for
this, outside the machine's build, the temperature limiter replaces a NaN only the first time
it meets one in a run, and the lane's operating point has used that up.) The runs point at
XQ1's self-heating network as the iterate's usual source in this lane: every stop at the 5 ps
bound came with it on (five stops, beside whole runs at tt and ss), none in about 500 ns of
lane with it off (the copies above and the integration and runtime runs). They do not prove it
(the first pair is not clean, the cleaner one did not reach its end, and the name proves
nothing), and which quantity turns NaN first was not traced inside the model. XQ1 dissipates
5 uW at ff, -40 C, so its thermal network is a numerical burden without a physical effect
(0.03 K). (Earlier readings in this note suspected the start-up's pull on pg: the saved
waveforms show it off throughout. The earlier start-up with the PMOS pull ran the ff lane
through in the CI run of c945ae7 with the same XQ1: the stop depends on where the steps fall,
not on the start-up.)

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
at each corner, README). A NaN iterate in any other self-heated HBT can still stop a run the
same way, as the 10 ps copy did: a larger step bound or Gear integration should not go into
the lane until the NaN's source is traced. XQ1 alone off is the smaller change and kept the
matrix order in the runs above; the netlist keeps all three off because the integration runs
were made with it.

## Again, after the CTLE's degeneration changed: ff under Sparse, tt under KLU

**Seen.** With harx_ctle's R_E as rsil + rppd + rsil (docs/notes/frontend-ctle-degeneration-
spread.md), the ff lane under Sparse (signoff sim signoff/harx.toml lane --corner ff, the bench
before KLU) stopped at 24.86 ns: "Timestep too small ... trouble with xfront.xbias.xq1", whose
self-heating network is off since commit e193691, after 586 s of analysis; tt and ss ran to
their ends on the same netlist. Copies of that ff deck, one numerical setting changed each, run
side by side (ngspice -b, Sparse, copies of that lane.sp):
- largest step 4 ps: passed 24.86 ns and reached 67.98 ns of 68.3 with no stop when the runs
  were ended for the CI run; largest step 3 ps: 61.9 ns with no stop, ended the same way;
- gmin 1e-11: stopped at 36.26 ns, naming xq1;
- xmu 0.45 (trapezoidal with damping): stopped at 20.56 ns, naming harx_bias's xqs.
So the stop is not a property of one device or one instant: a step into an edge whose iterate
goes NaN anywhere among the self-heated HBTs, after which no smaller step recovers, as above.

**Under KLU** (the lane bench of commit ca9391c, whose KLU transient takes its own step
sequence at ff: 25,179 time points) the same netlist ran the whole ff window: 0 errors in 504
bits and 0 in 64 word bits, eye 513.1 mV / 0.866 UI, clock wander 0.123 UIpp, Vce margin
0.164 V, 1.73 CPU s a bit. The cause of the NaN iterate was not found, and a change that moves
the step sequence can meet it again (the stops above came at 20 to 36 ns; a rerun of a deck
stops at the same digit), as the next paragraph shows.

**Then at tt under KLU.** In the whole CI run of commit 16009a0 (clean clone, the KLU lane bench
and that harx_ctle) the tt lane stopped at 36.06 ns, "Timestep too small ... trouble with
xfront.xbias.xq1", where the Sparse tt lane of the same netlist had run to its end. So neither
solver carries that netlist through every corner; the bench is back on Sparse and harx_ctle on
its rsil R_E (the combination whose lanes pass at tt, ss and ff), and the cause of the NaN
iterate is the next thing to find.

## The mechanism removed: every HBT of the cells at a static rise

**Cause, restated.** Every stop above is one Newton iterate in which a self-heated HBT's
temperature turns NaN (the kit's VBIC model with its thermal network), after which no smaller
step converges; the lane met it wherever its step sequence moved (a circuit change, a solver,
a step bound, an integration method). The thermal network has no business in a bit-level
transient: every npn13G2 variant's rth x cth is 4.9 ns (npn13G2 Nx=1) to 7.6 ns (npn13G2v),
50 to 76 bits, so over a bit a device's temperature is quasi-static.

**Fix.** Every HBT line of the cells carries `selft=0 dtemp=X`, X its mean rise at tt in the
lane's operation, measured with the self-heating on from the VBIC thermal node over the block
benches' switching windows (docs/notes/hbt-static-rise.md: 0.003 K for harx_bias's XQ2 units to
9.0 K for its XQH; the largest swing of a thermal node over a pattern, the CTLE pair's, is
0.65 K peak to peak). No HBT of the lane has a thermal network left, so the NaN iterate has
no source; the lane's operating point no longer prints "The temperature limiting function
received NaN" (lane_op.log and lane.log of the lanes below, where every earlier lane printed it
once), and the latch bench, whose operating point failed on it at tt, converges.

**Run.** `make lane-perturb` (tools/lane_perturb.sh): the lane at tt, ss and ff on the committed
circuits, on harx_ctle with the degeneration of commit 949b756 (the netlist that stopped the ff
Sparse lane and the tt KLU lane), and with a 4 ps largest step, each under KLU from Sparse's
operating point; results in docs/notes/lane-perturb-results.md.

**State** (the committed lanes, build/perturb/committed_C, each a whole run of the bench under
KLU; the other cases' rows are in the results table as they end). The three committed lanes
ran their whole window with no numerical stop, at tt, ss and ff, and with the same numbers of
time points and Newton iterations as the KLU lanes before the static rise within 0.5 % (tt
30,845 / 122,799 against 30,858 / 123,328; ff 25,274 / 141,689 against 25,207 / 141,971): at tt
0 errors in 504 bits and 0 in 60 word bits, eye 460.8 mV / 0.770 UI, wander 0.147 UIpp,
13.25 pJ/bit, Vce margin 0.204 V, model against lane 15.3 %; at ss 0 / 504 and 0 / 60,
299.7 mV / 0.592 UI, 0.156 UIpp, 10.83 pJ/bit, 0.283 V, 5.7 %; at ff 0 / 504 and 0 / 60,
512.1 mV / 0.884 UI, 0.135 UIpp, 16.04 pJ/bit (the energy row is set at tt only; 16.04 is what
every ff lane has printed), 0.164 V, 11.1 %. Against the self-heated KLU lanes of
docs/notes/lane-runtime.md: the tt eye 460.8 against 459.6 mV, 0.770 against 0.769 UI, the
wander 0.147 both; the ff eye 512.1 against 513.4 mV and 0.884 both, the ff wander 0.135
against 0.119 UIpp (the bang-bang loop's path moves with the step sequence: 0.007 UIpp between
two solvers on one deck, docs/notes/lane-runtime.md; 0.016 here, under the 0.2 UIpp row). The model's eye width error fell (17.6 to 15.3 % at tt, 19.0 to
11.1 % at ff) because the model bench's block runs (its CTLE pulse response among them) are on
the same static-rise netlist.

**The perturbed cases** (docs/notes/lane-perturb-results.md, as they ended). ctle_att2 at tt,
the netlist whose self-heated KLU tt lane stopped at 36.06 ns (the CI run of 16009a0), ran its
whole window under KLU with no stop: 0 / 504, 0 / 60, eye 468.6 mV / 0.786 UI, wander
0.136 UIpp, 13.25 pJ/bit, Vce margin 0.204 V, model 15.5 %; 30,862 time points and 123,009
iterations. When this note was written (04:41 UTC) ctle_att2 at ff (the netlist whose
self-heated Sparse ff lane stopped at 24.86 ns) had run its lane deck to 46.1 ns of 68.3 with
no stop, ctle_att2 at ss and maxstep4p at tt (to 28.6 ns) were running with no stop, and
maxstep4p at ss and ff had not started; they run on in build/perturb/CASE_C, and the target's
table step rewrites the results table as they end. Not yet shown, then: that every perturbed
case reaches its end.
