# Lane at ss, attempt-2 CTLE: the stop at 62.015 ns naming harx_bias's XQS

**Seen.** The lane at ss with harx_ctle's attempt-2 degeneration
(tests/cases/lane_perturb/ctle_att2.patch), on the tree of commit e14ab66, stopped at
62.015 ns: "Timestep too small ... trouble with xfront.xbias.xqs" (docs/notes/lane-perturb-
direct-runs.md). Every HBT of the cells sits at a static rise (selft=0), so no thermal node
was involved.

**Runs** (2026-12-20, folders under /work/runs/ss_stop, ngspice-45, one thread a run; each lane
deck as benches/lane/lane.sh writes it: KLU from Sparse's operating point):
1. The tree at cbe9e6d with the patch, `signoff sim signoff/harx.toml lane --corner ss`. The
   model phase handed over at band 7, vctl 1.03216 V. The bench then ended on its log check of
   lane_op.log, a check that misread the log's order (docs/notes/bench-log-check-stdout-order.md);
   the rest of lane.sh (lane_ic.inc, lane.sp, the lane deck, every harx-meas figure) was run in
   that folder by a copy of lane.sh that reads the model phase's figures already there and
   carries the corrected check. The lane deck **completed**: 30,451 time points (2,578
   rejected), 110,847 iterations; 0 errors in 504 bits, 0 in 60 word bits, eye 358.1 mV /
   0.689 UI, clock wander 0.166 UIpp, 10.83 pJ/bit, Vce margin 0.284 V, model eye width error
   18.4 %, 2.96 CPU s a bit. A copy of that deck with more vectors saved (harx_bias's nodes,
   XQS's and XQ1's currents) took the same 30,451 points and 110,847 iterations: saving does
   not move the steps.
2. The tree at e14ab66 with the patch (its model bench at 3 jobs instead of its 4, a scheduling
   setting only), `signoff sim ... lane --corner ss`. Hand-over band 7, vctl 1.02594 V. The
   lane deck **stopped** at 6.2015e-08 s with the message above, naming XQS: 27,772 time points
   (2,358 rejected), 707 iterations on the last point. The copy with the saved vectors stopped
   at the same digit with the same counts (its raw file and `show` of harx_bias's HBTs after
   the stop are the figures below). The two trees' circuit files differ in comments only, and
   the two lane decks in the loop filter's start (.ic of vctl 1.02594 against 1.03216 V, from
   their model benches, whose script changed in between) and so in lane_ic.inc's values.

So the stop belongs to one step sequence, not to the circuit: the same netlist from the start
that the present model bench hands over runs the whole window.

**The stopped run at the stop.**
- The last accepted point, 62.01497 ns, is a corner of the far-end driver's PWL
  (6.20149713607e-08 in drv.sp; 62.0000 and 62.00749 ns were the two before it, each followed
  by ngspice's first-order step of a tenth of the breakpoint spacing or less, which converged).
  The step after 62.01497 ns did not converge, and ngspice cut it by 8 each time down to
  6.25e-24 s.
- In the lane at that instant: the 1.25 GHz CMOS clock ckc falling and the stream s0 rising;
  the die's vss 7.3 to 0.8 mV over the last 30 ps (0.33 V/ns; up to 7.6 V/ns elsewhere after
  20 ns), vdd 1.131 to 1.140 V (1.128 to 1.153 V over the window); harx_bias's a 0.585 V, cs
  0.252 V. Nothing in harx_bias leaves the range it keeps over the whole window.
- The named device. ngspice tests the devices' convergence in the reverse of the netlist's
  order (a small deck's `show` of all HBTs lists them so) and names the first that fails: at
  the last attempt every HBT after XQS in the netlist (XQR, XQH and the HBTs of every other
  block) passed and XQS failed; XQ1 and XQ2, tested after it, are not known.
- At that attempt (`show` after the stop gives the last Newton iterate's state): XQS's terminal
  currents 9.25 A at the base, -0.34 A at the collector, -1.49 A at the substrate, i.e. its
  junction charges' companion currents (gpi 2.0e8 S for cbe 9.95 fF: a step near 5e-23 s) for
  internal junction voltages some 50 nV away from the last accepted point. XQ1, on the same base
  node, showed -5.4 uA at its base (2.7e-14 V), XQ2 -7.6 uA, XQR -12 mA, XQH its 1 mA and 8 uA.
  So at the smallest steps the iterate leaves XQS's internal nodes, and only those, far from
  the accepted solution.
- Why no smaller step recovers. ngspice's VBIC test compares each internal branch current with
  reltol x current + abstol (1e-4 and 1 pA here); through the internal base resistances (rbi
  and rbp, 26 ohm each at Nx=1) that allows 26 ohm x about 5 pA, 0.1 nV, of change between two
  iterations for a device with 44 nA of base current (XQS at ss, 125 C). Each cut of the step
  raises the junction charges' companion conductance C/h (10 fF over 6e-24 s is 1.6e9 S, against
  gmin's 1e-12 S): the matrix gets worse conditioned with every cut and the solve's own error
  grows past that 0.1 nV, so every smaller step fails the same test. Cutting the step helps a
  Newton iteration that failed because the step was too long; it cannot help this one.
- Not found: why the first step after the breakpoint did not converge (a first-order step of
  at most 0.75 ps, within ngspice's default 10 transient iterations), and why XQS's internal
  nodes are the ones the iterates leave. The VBIC code that ngspice uses (read for this, outside
  the machine's build) stamps the junction charges with their own-voltage capacitances; the
  cross terms it leaves out of the transient Jacobian (dQbe/dVbci, dQbep/dVbci) are about 4e-20 F
  for XQS here, too small to matter.

**XQS runs quasi-saturated in every corner.** harx_bias alone with 600 unit tails
(operating points, /work/runs/ss_stop/bias_op_ss; headers as the lane's, tt and ff with the
kit's typical and best-case sections): Vbc of XQS (a - cs) is +0.37 / +0.37 / +0.33 V at ss
-40 / 27 / 125 C, +0.28 / +0.27 / +0.24 V at tt, +0.19 / +0.18 / +0.16 V at ff. Its collector
is the 2u/2u PMOS diode XPSD on vdd, which needs more than vdd - Vbe(Q1) to carry Q1's current.
Functionally it is harmless: XQS carries 9.56 uA against XQ1's 9.61 uA at ss, 125 C, its base
current is 43.9 nA against XQ1's 42.3 nA, its substrate current 91 pA (0.42 pA at tt, 27 C), and
s sits at vdd - 0.03 V. At 125 C the base-collector junction is at 2.6 times its built-in
potential there (pc 0.397 V at 27 C maps to about 0.13 V at 125 C), beyond the depletion
charge's fc point, and its parasitic substrate pnp conducts; in the lane's stop XQS was at
Vbc 0.333 V (0.324 to 0.342 V over the window). The saturation is structural: at ss, -40 C
vdd - Vbe(Q1) is 0.37 V, below a thin-oxide PMOS's threshold, and XPSD/XPSM at 8u, 16u or 32u
(L 2u) bring Vbc to -0.04 V (16u) at ss, 125 C but leave +0.16 to +0.21 V at ss, -40 C.
Nothing was changed for it: no run ties the saturation to the failing iterate, and a lane run
that passes after a circuit change proves nothing by itself, since any change moves the step
sequence (run 1 passes with the circuit unchanged).

**Fix.** None in the circuits: their ss lane with this CTLE runs its whole window from the
present model bench's hand-over (run 1), and the stop, like the earlier ones, needs one
particular step sequence. The bench's log check, which now ended this lane before its deck, is
corrected (docs/notes/bench-log-check-stdout-order.md), and the lane at ss was run with it: on
the committed circuits (signoff sim, every lane row met: 0 / 504, 0 / 60, eye 299.0 mV /
0.592 UI, wander 0.175 UIpp) and on the attempt-2 CTLE (the bench's lane_op and its check, then
its lane deck again in that folder after the run was ended from outside: the figures of run 1
to the digit, 30,451 points).

**Not run.** The committed lanes at tt and ff and the attempt-2 CTLE at tt and ff on this tree;
the 4 ps step case; `make lane-perturb` and `signoff run`. A test of whether XQS's saturation
is what leaves its internal nodes unconverged (for instance the stopping deck with XQS held
active by other means and the same step sequence) was not made. The cause stays open in the
terms above: a Newton failure in the first step after a PWL breakpoint, at XQS, on one start.
