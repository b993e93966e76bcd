# Lane: the whole deck's operating point failed

**Seen.** The first transistor lane deck (tt) failed its operating point: direct Newton, dynamic
and true gmin stepping, source stepping and the transient operating point all failed, each time
"trouble with xfront.xbias.xq1". A run with harx_bias replaced by a held vbn failed the same way,
so the bias core only reported the failure.

**Bisection** (op-only copies of the lane deck, tt): the ring's tuning deck (ring, PD, divider,
bias, package) converged; so did it with the front end and channel, with the real charge pump
and loop filter, with both first-level 1:2 stages, and with the CMOS clock chain and one 1:4
stage, each alone and all together. The lane without its CMOS part failed; without the two
`.ic` lines that set the CML dividers' states it converged (with the ripple source kept); with
them, even the lane without the second 1:2 level failed.

**Causes.** (1) vctl is the charge pump's output into the loop filter's capacitors: it has no DC
path, and the operating point needs its `.ic` to stand in for one; the pump's own bench found
the same. (2) An `.ic` that forces a CML divider's outputs apart while its clock sits balanced at
the ring's operating point is a state the divider's latches cannot hold, and the solver stalls.

**Fix.** A 1 Tohm leak from vctl to the start voltage (at most 1 pA against the pump's 200 uA),
beside the `.ic` on vctl and the filter's node; no `.ic` on the dividers: they leave their
balanced point by their own regeneration, as the ring does.

**Second failure, with the CMOS part.** With those two fixes the lane without its CMOS part
converged, and the whole lane still failed. At the operating point the ring sits balanced, so
every clock and every 1:2 output downstream is balanced, the nine harx_cml2cmos outputs sit at
mid-rail, and the CMOS flip-flops behind them (dividers, 1:4 stage and its seven input loads)
have no defined state: gmin and source stepping failed (tt; rshunt, a larger gmin, KLU and
nodesets on the CMOS nets changed nothing).

**Fix.** harx_cml2cmos got a fail-safe offset, as a line receiver has: its NMOS pair is 3 um
against 2 um, so a balanced input gives a defined output. With it the whole lane's operating
point converged in dynamic gmin stepping (tt).

**Third failure, in the tuning runs.** The first CI run of the lane lost the operating point of
one of twelve tuning runs at tt and three at ff ("trouble with xbias.xq1"), with the ring's
start kick from benches/lane/ring_start.sp and nodeset hints on the bias. The same settings had
converged without the kick in an earlier run. **Fix.** The tuning deck holds harx_bias's own
operating point with `.ic` (released at t = 0; the ring bench's aid, benches/blocks/ring_loads.sp)
and gives the ring no kick; each run lasts 5 ns and is read from 3 ns, after the ring's start
from its operating point (2.6 ns at ss). The four failed settings then converged (tt, ff).

**Still open: the whole lane's operating point is not robust.** The CI run of the lane (commit
c945ae7) lost the operating point at tt (dynamic and true gmin stepping, source stepping and the
transient operating point all failed), where an earlier run outside CI of the same deck had converged
at tt; the differences between the two were a start voltage 0.6 mV lower (1.39431 against
1.39489 V, from the tuning runs) and one delay cell of the 1:4 stage (dlygate4sd2 against sd1).
The ss lane converged in both runs. Tried on the failing tt and ff decks and failed: holding
harx_bias's own operating point with `.ic` (the tuning runs' aid). The solver's path is
chaotic here: the fix has to make the circuit's DC problem well posed (the ring's balanced
point feeds every clocked block a balanced clock), for instance an operating point computed
with the ring's loop opened by a bench element that the transient removes, or a power-up
transient from zero supplies once harx_bias starts within nanoseconds (from a 1 ns ramp, its
start-up had not finished after 20 ns: the start-up device pulls the gate line only weakly).

**Fix (by design).** The DC problem is now well posed by features that silicon needs anyway and
the sequencer drives: a ring enable (harx_ring_stage's hold: while ring_en is low, stage 1's
outputs are forced apart whatever its inputs, and the ring stands in one static state), a vctl
preset (harx_cp: an hv NMOS switch from vctl to vdd while preset is high) and resets on the CMOS
dividers and the 1:4 stages (div_rst_n). The lane deck starts with the ring held, vctl preset
and the CMOS stages in reset; its bench drivers release them early in the transient (ring_en,
preset and pd_en at 0.1 ns, div_rst_n at 1.5 ns, through 1 kohm with 50 ps edges). The only
`.ic` left is the loop filter's start code; the 1 Tohm hold, the bias's `.nodeset` hints in the
lane deck and the bias's `.ic` in the tuning decks are gone. The first lane run at tt after the
change (signoff sim, build/signoff/lane_tt1) converged in dynamic gmin stepping within about a
minute, and every one of its twelve tuning runs converged.
