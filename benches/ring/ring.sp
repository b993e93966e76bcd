* harx ring bench: harx_ring alone at its fastest setting (band 7, vfine 1.7 V), its outputs loaded as in the lane
*
* The bench `ring` of the drawn ring's row ring_top (at least 5.5 GHz, extracted): the ring
* alone, each of its outputs loaded as in the slice, at its highest band with the fine control
* at the end that makes it fastest (Kvco > 0: vfine at the top of its 0.7 to 1.7 V range).
* A plain deck: it instantiates harx_ring by name and feeds it from {vdd} and {vcc}; every
* other file it needs it includes from $ROOT (the loads' parents and leaf cells, the package),
* so it stands alone whether harx_ring comes from its schematic or from its layout. The
* figures come from benches/ring/ring_measure.sh (the bench's post script; its tests are
* benches/ring/test_ring_measure.sh) on the table ring.txt that this deck writes.
*
* Loads, as the slice has them (circuits/top/harx_cdr.sp, harx_rx_front.sp; the same as the
* lane's tuning deck and the model bench's ring runs):
*   i, q    the phase detector (harx_alexander_pd: six latch clock pairs on i; two latch clock
*           pairs and four dummy clock pairs on q; its own 10 fF of wire a side), its data input
*           held at L1 levels through 600 ohm (a CTLE's output, static), its up/dn outputs into
*           the charge pump's input followers (two npn13G2 pairs on 2-unit tails), and
*           harx_cdr's wire: 15 fF on each of ci/cq, 10 fF on each of up/dn
*   c135    the first harx_cml_div2, crossed as in harx_rx_front, and its harx_cml_buf (ck25's
*           buffer; its own loads, two 1:2 stages and the second divider, are behind it and
*           left out); harx_rx_front carries no estimated wire on c135
*   o2      stage 2's output has no port: its load is the buffer input pair inside harx_ring
*   vref    20 fF of wire to the pump's preset switch (off)
*   vfine   20 fF of wire (harx_cdr's Cwvc), driven from a static source through the loop
*           filter's R1 (harx_loop_filter's rsil)
* Supplies: the corner's vcc and vdd, DC, no ripple, each through 5 mohm (the board's plane)
*   and benches/lib/harx_package.sp; harx_bias on the die's rails gives vbn to every tail.
* Controls: b0..b2 and ring_en at vdd (band 7, run) from CMOS drivers through 1 kohm. The
*   ring is free from the start: its balanced DC point is unstable and it starts from it with
*   no kick (circuits/top/harx_ring.sp), with harx_bias's nodes held for the operating point
*   (below). Not held and released as in the lane's tuning runs: after a release the ring's
*   frequency settles with a time constant of about 7 ns (at ss over 2 to 5 ns 6.7919 GHz,
*   over 25 to 30 ns 6.7824; docs/notes/ring-extraction-bench-release.md), since each off band
*   switch's node leaves its held level through its 100 kohm keeper. From its balanced DC
*   point the ring reads 6.7820 GHz over 2 to 5 ns: the settled figure, in a 5 ns run.
* Run: 5 ns of transient, 1 ps steps, 2 ps at most (the ring benches' settings); the figures
*   over 2 to 5 ns (from its DC point the ring is at full swing within about 1 ns at band 7).
*   Printed by the post script:
*   f_top_ghz        from the rising zero crossings of v(ci_p) - v(ci_n) (harx-meas freq)
*   f_top_drift_mhz  the window's second half less its first half (a ring still settling)
*   cycles           whole cycles of i in the window
*   i_swing_mv       single-ended peak-to-peak of ci_p (L2, the buffer's output into the PD)
*   o1_swing_mv      single-ended peak-to-peak of stage 1's output xring.o1_p (L1, unbuffered)
* Figures, extracted (the drawn ring: `signoff sim signoff/harx_ring.toml ring --corner C`,
*   2026-12-21, layout/harx_ring.py with its third band section and the control buses' vref
*   and vfine apart; Magic's capacitance-only extraction, the kit's self-heating on every HBT),
*   tt / ss / ff: f_top_ghz 7.5108 / 5.6517 / 9.9246 (f_top_drift_mhz +0.47 / -0.54 / -0.48,
*   21 / 16 / 29 cycles); i_swing_mv 289.9 / 284.0 / 283.7; o1_swing_mv 180.7 / 181.4 / 171.0.
*   The layout's attempts: docs/notes/ring-top-layout-attempts.md.
* Figures before the drawing (schematic with the estimated wire, Cwo 10 fF a node and Cwa 3 fF,
*   one-finger band switches: this deck on the netlist of commit be59068, `signoff sim
*   benches/ring/ring.toml ring --corner C`, 2026-12-21), tt / ss / ff:
*   f_top_ghz 9.1154 / 6.7820 / 12.1438 (f_top_drift_mhz +0.35 / -0.75 / -0.81, 26 / 19 / 36
*   cycles); i_swing_mv 282.6 / 276.8 / 275.6; o1_swing_mv 176.2 / 176.1 / 167.3; CPU 40 / 33 /
*   49 s a run (user + system of the whole command, on a shared machine). The window against
*   the settled ring (30 ns copies of this deck, over 25 to 30 ns): 9.1145 / 6.7821 / 12.1391 GHz,
*   so the 5 ns figure reads +1.0 / -0.1 / +4.7 MHz from it.
*   With every HBT of harx_ring at the kit's self-heating (as an extraction simulates):
*   9.1121 / 6.7813 / 12.1355 GHz, settled 9.1149 / 6.7831 / 12.1372
*   (docs/notes/ring-extraction-self-heating.md).
*   Against benches/blocks/ring_top_wire.sp's "as estimated" run at ss (its run of the same day:
*   6.7851 GHz; circuits/top/harx_ring.sp's header gives 6.788): -3.1 MHz. The decks differ in
*   their loads: benches/blocks/ring_loads.sp puts 15 fF a side on c135, which the slice does
*   not carry; with it this deck reads 6.7858 GHz (+0.7 MHz against ring_top_wire; the rest:
*   the PD's dummy pairs on q against latches, the package, vfine's source). So the two agree
*   to 0.7 MHz on equal loads, not within this measure's resolution: its crossing times lie
*   within 17 to 28 fs rms of a straight line (blockmeas.py freqfit over the window: 0.03 /
*   0.05 / 0.06 MHz standard error at tt / ss / ff); the rest is the decks' other differences.
*   At tt and ff the same comparison gives -7.0 / -13.2 MHz (ring_top_wire 9.1224 / 12.157 GHz
*   the same day); the 15 fF on c135 was tried at ss only.
.include $ROOT/circuits/top/harx_ring.sp
* the loads' leaf cells (signoff drops a deck's copy of a cell that it supplies)
.include $ROOT/circuits/harx_cml_latch.sp
.include $ROOT/circuits/harx_cml_xor.sp
.include $ROOT/circuits/harx_cml_buf.sp
.include $ROOT/circuits/harx_bias.sp
.include $ROOT/circuits/top/harx_cml_dff.sp
.include $ROOT/circuits/top/harx_cml_div2.sp
.include $ROOT/circuits/top/harx_alexander_pd.sp
.include $ROOT/benches/lib/harx_package.sp
.option reltol=1e-4
* KLU with 1 pS from every node to ground, as the model bench's ring decks: Sparse took about
* 5 to 7 times the CPU on the extraction (docs/notes/ring-extracted-klu-rshunt.md)
.option klu
.option rshunt=1e12
* ---- supplies through the board's plane and the package, static
Vsup_cc vcc_s 0 DC {vcc}
Rsup_cc vcc_s vcc_b 5m
Vsup_dd vdd_s 0 DC {vdd}
Rsup_dd vdd_s vdd_b 5m
Vsup_ss vss_b 0 DC 0
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
Xbias vbn vcc vdd vss harx_bias
* ---- the ring as in harx_cdr
Xring ci_p ci_n cq_p cq_n c135_p c135_n vfine vref b0 b1 b2 ring_en vbn vcc vdd vss harx_ring
* i and q: the phase detector, its data input held by a CTLE-like source
Xpd   din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n up_p up_n dn_p dn_n vbn vcc vss
+     harx_alexander_pd
Vdin_p dsp 0 DC {vcc}
Vdin_n dsn 0 DC {vcc - 0.3}
Rdin_p dsp din_p 600
Rdin_n dsn din_n 600
* up/dn into the charge pump's input followers: two npn13G2 pairs as their load, at the static
* rises of harx_cp's input followers and their tails (1.06 and 0.72 K), so that no HBT of the
* bench has a thermal network: the kit's "temperature limiting function received NaN" in a
* run is then the ring's own (docs/notes/ring-extraction-self-heating.md)
Xlup1 vcc up_p upt vss npn13G2 Nx=1 selft=0 dtemp=1.06
Xlup2 vcc up_n upt vss npn13G2 Nx=1 selft=0 dtemp=1.06
Xlupt upt vbn upe vss npn13G2v Nx=1 m=2 selft=0 dtemp=0.72
Xlupr upe vss vss rppd w=1e-6 l=7e-6 m=2
Xldn1 vcc dn_p dnt vss npn13G2 Nx=1 selft=0 dtemp=1.06
Xldn2 vcc dn_n dnt vss npn13G2 Nx=1 selft=0 dtemp=1.06
Xldnt dnt vbn dne vss npn13G2v Nx=1 m=2 selft=0 dtemp=0.72
Xldnr dne vss vss rppd w=1e-6 l=7e-6 m=2
* c135: the first divider, crossed as in harx_rx_front, and its buffer
Xdiva c135_n c135_p a_p a_n aq_p aq_n vbn vcc vss harx_cml_div2
Xbufa a_p a_n k_p k_n vbn vcc vss harx_cml_buf
* harx_cdr's estimated wire loads
Cwci1 ci_p vss 15f
Cwci2 ci_n vss 15f
Cwcq1 cq_p vss 15f
Cwcq2 cq_n vss 15f
Cwup1 up_p vss 10f
Cwup2 up_n vss 10f
Cwdn1 dn_p vss 10f
Cwdn2 dn_n vss 10f
Cwvc  vfine vss 20f
Cwvr  vref vss 20f
* ---- controls: vfine at the fast end through the loop filter's R1; band 7; ring_en released
Vfine vfs 0 DC 1.7
XRfine vfs vfine vss rsil w=2e-6 l=48.6e-6
Vb0 b0s 0 DC {vdd}
Vb1 b1s 0 DC {vdd}
Vb2 b2s 0 DC {vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Vren ren_s 0 DC {vdd}
Rren ren_s ring_en 1k
* ---- operating point aid: harx_bias's state held for the operating point only (.ic, released at
* t = 0), the values of benches/blocks/ring_loads.sp (the bias's own solution in that deck as a
* quadratic in the corner's vcc, within 0.3 mV of this deck's; docs/notes/ring-op-convergence.md)
.ic v(vbn)={0.9486+0.6428*(vcc-2.5)-1.1488*(vcc-2.5)*(vcc-2.5)} v(xbias.a)={0.6949+0.7392*(vcc-2.5)-1.2224*(vcc-2.5)*(vcc-2.5)} v(xbias.b)={0.6945+0.7432*(vcc-2.5)-1.2416*(vcc-2.5)*(vcc-2.5)}
.ic v(xbias.pg)={0.5518+0.6176*(vcc-2.5)+0.9216*(vcc-2.5)*(vcc-2.5)} v(xbias.y)={0.7652+0.9932*(vcc-2.5)-0.5280*(vcc-2.5)*(vcc-2.5)} v(xbias.x)={1.7807+1.1416*(vcc-2.5)-2.1248*(vcc-2.5)*(vcc-2.5)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ci_p) v(ci_n) v(xring.o1_p) v(xring.o1_n)
tran 1p 5n 0 2p
let di = v(ci_p) - v(ci_n)
let ip = v(ci_p)
let o1d = v(xring.o1_p) - v(xring.o1_n)
let o1p = v(xring.o1_p)
wrdata ring.txt di ip o1d o1p
quit
.endc
.end
