# Ring bench: a held-and-released ring read its top band high for several nanoseconds

**Seen.** The first version of the ring bench (benches/ring/ring.sp) held the ring through
ring_en for the operating point and released it at 20 ps, as the lane's tuning runs do, and
read f_top over 2 to 5 ns: 6.7919 GHz at ss (schematic, band 7, vfine 1.7 V, the slice's loads),
with the window's second half 2.5 MHz below its first. A 30 ns copy of that deck at ss (scratch,
build/long) read, over successive 5 ns windows from 5 ns: 6.7872, 6.7845, 6.7833, 6.7827,
6.7824 GHz (the steps 4.7, 2.7, 1.2, 0.6, 0.3 MHz: a time constant of about 7 ns), and stage 1's
swing 177.9 mV over 2 to 5 ns against 176.0 mV over 25 to 30 ns. So the 5 ns bench read 9.5 MHz
(0.14 %) above the settled ring. In the same 30 ns run with more nodes saved, vbn, vref, vfine,
the die's vcc and vdd, harx_bias's x and pg, harx_ring_ref's vb and stage 1's tail node each
stayed within 0.3 mV of its mean from 2 to 30 ns: the slow part is inside the stages.

**Cause.** At band 7 every band switch of every stage is off. Each switch node (d0p .. d2n of
harx_ring_stage: a cap_cmim to the output, an off lv NMOS and a 100 kohm rhigh keeper to vss)
sits at 0 V at the operating point; when the held outputs start to swing, their mean moves
(stage 1's o1_p from 1.977 V held to about 2.17 V), the cap carries that step onto the switch
node, and the node returns to 0 V through the keeper, so the off switch's junction capacitance,
and the stage's load, differ from their settled values meanwhile. Seen in a 12 ns copy of the
held deck at ss with the nodes saved (scratch build/sw, 71 CPU s): stage 1's d0p, d2p, d2n and
stage 3's d2p at 0.0004 V at the operating point, 0.108 / 0.143 / 0.310 / -0.135 V over 0.5
to 1 ns, 0.015 / 0.085 / 0.179 / -0.074 V over 4 to 5 ns, -0.000 / 0.040 / 0.087 / -0.035 V over
9 to 10 ns: about 7 ns for the largest caps (45 fF), under 2 ns for the smallest (11 fF). The
ring on silicon does the same after each release; it is a start transient, not the top band's
frequency.

**Fix (the bench).** The ring starts free from its balanced DC point (ring_en high from the
start, as benches/blocks/ring.sp and ring_top_wire.sp run it), with harx_bias's nodes held
for the operating point only (the `.ic` of benches/blocks/ring_loads.sp). There every output
sits at its mid level, so no switch node is pushed: 6.7820 GHz over 2 to 5 ns at ss (second
half 0.75 MHz below the first), against the held copy's 6.7824 GHz over 25 to 30 ns, in a 5 ns run.

**Bears on.** The model bench's tuning runs (benches/model/model.sh) hold and release the ring
the same way and read each band from 1.5 ns after the release. This was not measured there;
on this bench's deck at band 7, ss, the same start read 0.14 % high over 2 to 5 ns.
