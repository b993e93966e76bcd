# ring enable: the hold devices slowed the ring by 4 %

**Seen.** With the hold circuit added to harx_ring_stage (hv NMOS cascode XMh on o_n, its
matching dummy XMd on o_p, 8u each), benches/blocks/ring.sp (band 3, vfine 1.2 V) gave
4.490 GHz at tt against 4.689 before (-4.3 %), 3.431 at ss (-3.8 %) and 5.886 at ff (-4.8 %).
The ss figure would have pulled the top of the tuning range (5.91 GHz at ss) below 5.5 GHz.

**Cause.** Each output node is about 80 fF in all; a run outside the benches with 2 fF of extra wire on every
output gave -2.6 %, i.e. 1.3 % per fF. A single-finger 8u hv NMOS with the project's usual
diffusion (0.6 um x W) puts about 6 fF of drain junction and overlap on its node (an AC run outside the benches
at tt); two fingers on one shared drain about 3.5 fF.

**Fix.** The cascode and dummy use two fingers with a shared drain (ad 1.52 pm2), and the fixed
cap_cmim on each output (XCf1/XCf2) was cut from 12.5 fF (2.89 um square) to 9.7 fF (2.54 um
square), so the node's total stays as before: 4.688 / 3.574 / 6.164 GHz at tt / ss / ff
(within 0.4 % of the old figures), and the tuning sweep (benches/blocks/ring_sweep.sp) at
tt, ss and ff matches the old table to within 0.031 GHz (0.7 %).

**Side effect.** The drain junctions' capacitance falls as vcc rises: supply pushing at band 4
(benches/blocks/ring_push.sp, tt) went from +0.96 to +18.4 MHz/V, inside the 100 MHz/V limit.
