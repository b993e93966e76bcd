* ring_start.sp: start of harx_ring for the lane's transient: held for the operating point,
* released at t = 0.1 ns
*
* harx_ring has an enable, ring_en (1.2 V CMOS: high runs, low holds stage 1's outputs apart,
* o1_p high, and the other three stages follow; circuits/top/harx_ring.sp). This file drives
* the top-level net ring_en the way the sequencer does: low through a CMOS driver's 1 kohm for
* the operating point, then high with a 50 ps edge from 0.1 ns. The including deck wires the
* ring_en port of harx_ring (or of the parent that carries it) to the net ring_en and uses
* its .param vdd (the corner's). Nothing of the ring gets an .ic: with stage 1 held the ring
* has one static state, so every clocked block behind it sees a defined clock at the
* operating point instead of the ring's balanced point.
*
* Checked (benches/blocks/ring_enable.sp, the same release through 1 kohm, band 3, vfine
* 1.2 V, schematic): the operating point converges at tt / ss / ff in gmin stepping; after
* the release the ring's first full swing comes within 193 / 388 / 143 ps (0.9 / 1.4 / 0.9
* periods), at the free ring's frequency. The start leaves a slow I/Q residue: q 0.57 /
* 0.48 / 0.66 degrees short of 90 at 4.5 ns, about 0.3 at 9.5 ns (a run outside the benches at tt): let
* the lane settle the ring before judging phases.
* The lane's deck must still hold harx_bias's operating point as ring_loads.sp does
* (docs/notes/ring-op-convergence.md).
vring_en ring_en_s 0 pwl(0 0 0.1n 0 0.15n {vdd})
rring_en ring_en_s ring_en 1k
