# ring enable: the hold sink's cascode (gate level and the floating source)

**Seen (1).** The first hold circuit in harx_ring_stage had the 8-unit sink (npn13G2v) pull
o_n down through an hv NMOS cascode with its gate at vdd. A DC run outside the benches of the cascode alone
(sg13_hv_nmos, l 0.45u) gave about 58 uA per um of width at Vgs = 1.2 V at tt, 36 at ss
(125 C) and 92 at ff: at vdd a 10u device carries less than 0.6 mA with its source at 0 V,
so 0.8 mA would need a source near 0.3 V or below and a sink saturated by 0.6 V or more.

**Fix (1).** The cascode's gate goes to vcc in hold. A DC run outside the benches with harx_bias and the sink
at the corners gave, for 8u, a sink Vbc of 0.24 V at ss, 0.10 V at tt, below 0 at ff.

**Seen (2).** With the gate tied to vcc at all times, the cascode's source xh floated in run
(sink off, cascode in weak inversion) to where the cascode's leakage met the sink's: 1.78 /
1.97 / 2.05 V at ss / tt / ff, the sink's Vce only 0.15 V under BVCEO at ff. Worse, the
ring's own decks lost their operating point: benches/blocks/ring.sp at tt failed (dynamic and
true gmin stepping, source stepping and the transient op: "trouble with xb.xq1", harx_bias),
and an op-only run of the ring_sweep grid at tt failed at 4 of 16 settings. A node whose DC
level is set by leakage alone is ill-posed for Newton and for gmin stepping (a large gmin
pulls xh to 0 V and turns the cascode hard on).

**Fix (2).** The cascode's gate hg is switched too: 200 kohm rhigh (XRg) to vcc in hold, an hv
NMOS (XMg, gate en) to vss in run; a 100 kohm rhigh keeper (XKh) holds xh at 0 V in run. The
same op-only grid then converged at all 24 settings at tt, ss and ff in gmin stepping (no
source stepping), and the sink's Vce in run is about 0 V. Cost: three devices a stage and
12 uA from vcc each in run; entering the hold takes about 4 ns at tt (hg's rise through
200 kohm), during which the sink saturates briefly (vbn moved by 3 mV in a run outside the benches).
