# Lane: a KLU transient started from the Sparse operating point

**Seen.** The lane's own operating point fails under KLU. A copy of the tt lane deck (signoff
sim, build/signoff/h6tt, copied to build/h6/deck) with `.option klu`, the deck's `.ic` on vctl
and the loop filter and a `.nodeset` on 1,919 other nodes at the Sparse operating point's
values ran dynamic and true gmin stepping and source stepping to failure (singular matrix at
xctle2's HBT internal bases and at the ring stage's d2n), then went into ngspice's transient
operating point, which had not ended when the run was stopped; with `.ic` on the 333 HBT collector nodes only it failed the same way and ended
on "Transient op failed, timestep too small" in harx_bias's xq1. The review of the first lane
(item 12) saw the same at tt, and at ss.

**What works.** Sparse computes the transient's operating point (a transient of 2 fs, written
as an ascii raw file: its first point is the operating point with the deck's `.ic`), and the
KLU deck holds every circuit node at those values with `.ic`. The KLU transient then follows
the Sparse run: over 0 to 14 ns at tt its time points and Newton iterations matched Sparse's
to the unit (2,549 / 10,127 to 6 ns, 7,674 against 7,673 from 6 to 10 ns) and the key nodes
(sampler input, I clock, vctl, s0, ckc, ck4, w0) stayed within 2 uV of the Sparse run.
Three traps on the way, each of which cost a run:

1. **A node that KLU mode cannot hold stops the run without an analysis.** The ring stages'
   sf (the fine pair's common node, only kit rppd resistors on it) has no diagonal element in
   KLU's matrix: ngspice prints "The needed element doesn't exist in the matrix, but KLU mode
   cannot create a new element", runs no transient at all (0 iterations), and still exits 0.
   Leave out the nodes that only r3_cmc resistors touch (the four sf and the resistors'
   thermal nodes dt); lane.sh should fail on that message.
2. **A branch current between two held nodes is lost.** With `.ic` on both ends of an
   inductor (the channel's ladder, the package) or a zero-volt ammeter, the operating point
   gives that branch's current to the 1e10 S holding conductances: the channel's inductors
   came out at 0 A against 3.77 mA, and at the first time step every vdd-side net fell 42 mV
   (the package's vss current through its 10 ohm damping resistor). Leave out every node an
   inductor, a voltage source or a transmission line touches (450 of 2,370); the operating
   point then solves those currents, and every node and branch of it matched Sparse's within
   1e-4 relative.
3. **Each held node costs a pass over every node in every Newton iteration** (ngspice's
   CKTload calls ZeroNoncurRow for each `.ic` node, which looks up the whole node list): with
   1,920 held nodes the operating point took 0.4 s an iteration, 489 iterations of dynamic gmin
   stepping, 195 CPU s, where the Sparse operating point takes 30 to 45 s. Holding the same
   nodes less the HBTs' thermal and substrate nodes (958) took 394 iterations and 77 s; its
   operating point differed from Sparse's by 0.5 mK on two thermal nodes (within reltol) and
   by less than 1 uV elsewhere.

**Fix.** For benches/lane/lane.sh (docs/notes/lane-runtime.md): a Sparse operating-point run
of the lane deck (lane_op.sp: a 2 fs transient, `write` to an ascii raw file, whose values
carry 16 digits, and `listing e` for the expanded netlist) and an awk program that turns them
into lane_ic.inc: every circuit node but those of 1 and 2 and the HBTs' substrate and thermal
nodes (the 4th and 5th nodes of each VBIC element, as in 3). The lane deck then runs with
`.option klu` and that include, its own `.ic` kept. `listing e` prints "output of command
'listing' will be truncated" for each of its 3,734 lines longer than 4 kB (model cards, the
driver's PWL): the node names come first on each line and are all there. At ff (0 to 8 ns) and
ss the same start held 958 nodes, and KLU's operating point took 2.6 and 37.5 s.
