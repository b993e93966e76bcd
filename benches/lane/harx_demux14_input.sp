* harx_demux14_input: BENCH LOAD, not a block. The load that one harx_demux14 presents to its d,
* ck2, ck4 and rst_n nets, for the lane's seven 1.25 Gb/s streams that are not carried to a word.
*
* Ports: d (the stream, as harx_demux14's d), ck2 (625 MHz), ck4 (312.5 MHz), rst_n (the
*   sequencer's div_rst_n, active low), vdd, vss. Instantiate it as harx_demux14 is wired, less
*   the outputs:
*     Xl1 s1 ck2 ck4 rst_n vdd vss harx_demux14_input
*
* What it holds, kept identical to circuits/harx_demux14.sp (same cells, sizes, wire loads):
*   d    drives the delay cell Xdl (sg13g2_dlygate4sd2_1), which drives level 1 exactly as in
*        harx_demux14, so d sees exactly the block's input;
*   ck2  level 1 of harx_demux14 (Xfa dfrbpq_1, Xla2 dllrq_1, Xfbm dlhrq_1, Xfbs dllrq_1) and
*        Cwc2 3 fF: exactly the block's ck2 pins, switching with the same data;
*   ck4  the block's clock buffer Xb4 (sg13g2_buf_2) into Cc4 24.5 fF: the capacitance that
*        gives the same c4 delay (rise and fall within 0.5 ps at tt) as level 2's eight clock
*        pins and Cwc4 (a scratch run at tt: buf_2s into 15..24 fF against the real level 2),
*        so level 2's eight cells are left out;
*   a2, b  Ca2, Cb 2.5 fF: estimates of the level-2 data pins level 1 drives (one dlhrq_1 and
*        one dfrbpq_1 D input each), so level 1 switches into about its real load;
*   rst_n  level 1's four RESET_B pins as in the block, and Crs 26.5 fF for level 2's eight (four
*        dfrbpq_1, four latches): the capacitance that gives the same rst_n release through
*        1 kohm (a scratch run at tt: four harx_demux14 on one sg13g2_inv_2 and 1 kohm reach
*        vdd/2 281 ps after the driver's input edge, four of these 98 ps with no Crs, 6.9 ps
*        more for each 1 fF of Crs).
* 104 MOS (the cells' instances).
* Keep it in step with harx_demux14: a change to Xdl or level 1 there is made here too.
.subckt harx_demux14_input d ck2 ck4 rst_n vdd vss
Xdl  dd d   vdd vss sg13g2_dlygate4sd2_1
Xfa  a  ck2 dd  rst_n vdd vss sg13g2_dfrbpq_1
Xla2 a2 a   ck2 rst_n vdd vss sg13g2_dllrq_1
Xfbm bm dd  ck2 rst_n vdd vss sg13g2_dlhrq_1
Xfbs b  bm  ck2 rst_n vdd vss sg13g2_dllrq_1
* estimated wire load: ck2 fork to the four cells (as Cwc2 in harx_demux14)
Cwc2 ck2 vss 3f
Xb4  c4 ck4 vdd vss sg13g2_buf_2
* bench load: level 2's clock pins and Cwc4, as one equivalent capacitance
Cc4  c4 vss 24.5f
* bench load: estimated level-2 data pins on a2 and b
Ca2  a2 vss 2.5f
Cb   b  vss 2.5f
* bench load: level 2's eight RESET_B pins
Crs  rst_n vss 26.5f
.ends harx_demux14_input

* harx_demux14_clk7: BENCH LOAD, not a block. The clock-pin load of SEVEN harx_demux14 on ck2 and
* ck4 only (no d, no rst_n): part of harx_demux14_load7, or alone for a bench whose ck2 and ck4
* must see seven more stages. It keeps no flip-flop, so it needs no reset.
* Ports: ck2 ck4 vdd vss.
*   ck2  each of the 28 level-1 clock pins is a cell's input inverter and the inverter after it:
*        the seven dfrbpq_1 CLK pins as XA1 (the cell's XN2/XP2, 0.74 / 1.12 um) into XA2 (its
*        XN3/XP3, the same sizes), the 21 latch gate pins (dllrq_1 GATE_N, dlhrq_1 GATE) as XB1
*        (XN0/XP0, 0.74 / 0.84 um) into XB2 (XN1/XP1, the same), each device with the cell's own
*        junctions and m = 7 or 21 (m is exactly that many parallel copies; one wide device of as
*        many fingers is not: a finger count passes to the model as NF and changes its strength,
*        docs/notes/cmos-reset-load-stand-in.md). Ck1, Ck1b, Ck2, Ck2b are the other gates on
*        those inner clock nets at 1.5 fF a um of gate width (a dfrbpq_1's clkneg 2.26 um, clkpos
*        2.0 um; a latch's first net 1.06 or 1.42 um and its second 1.42 or 1.06 um, dllrq_1 or
*        dlhrq_1), Cf2 the seven blocks' Cwc2 (estimated wire, 3 fF each);
*   ck4  the seven blocks' Xb4 (sg13g2_buf_2: its two stages, the cell's devices with m = 7)
*        into seven times 24.5 fF (as in harx_demux14_input).
* Figures: benches/blocks/dmx14_load.sp (below, harx_demux14_load7).
.subckt harx_demux14_clk7 ck2 ck4 vdd vss
* ---- ck2: seven dfrbpq_1 CLK pins (two inverters each), 21 latch gate pins (two inverters each)
XA1n k1  ck2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=7 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XA1p k1  ck2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=7 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XA2n k1b k1  vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=7 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XA2p k1b k1  vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=7 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XB1n k2  ck2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=21 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XB1p k2  ck2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=21 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
XB2n k2b k2  vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=21 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XB2p k2b k2  vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=21 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
* bench load: the other gates on the inner clock nets (7 x 3.4, 7 x 3.0, 21 x 1.77, 21 x 1.93 fF)
Ck1  k1  vss 23.8f
Ck1b k1b vss 21f
Ck2  k2  vss 37.2f
Ck2b k2b vss 40.5f
* estimated wire load: the seven blocks' ck2 forks (Cwc2)
Cf2  ck2 vss 21f
* ---- ck4: seven buf_2 (Xb4) into 24.5 fF each
Xbn0 n4 ck4 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=7 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
Xbp0 n4 ck4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=7 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
Xbn1 c4 n4  vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 m=7 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
Xbp1 c4 n4  vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=7 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
* bench load: level 2's clock pins and Cwc4 of seven blocks (7 x Cc4 of harx_demux14_input)
Cc4  c4 vss 171.5f
.ends harx_demux14_clk7

* harx_demux14_load7: BENCH LOAD, not a block. The load of SEVEN harx_demux14_input on their seven
* d nets and the shared ck2, ck4 and rst_n, for the lane's seven streams not carried to a word.
* Ports: d1 d2 d3 d4 d5 d6 d7 ck2 ck4 rst_n vdd vss.
*     Xl7 s1 s2 s3 s4 s5 s6 s7 ck2 ck4 rst_n vdd vss harx_demux14_load7
*   ck2, ck4  harx_demux14_clk7 (above);
*   d1..d7    each the block's d pin: the delay cell's input inverter (sg13g2_dlygate4sd2_1's
*             XN0/XP0, 0.42 / 0.42 um, its junctions) into Cn1, the gates of the cell's second
*             stage (XP1 1.0 / 0.25 um, XN1 0.42 / 0.18 um, 0.33 um2 at about 13 fF a um2, and
*             their overlap): the rest of the cell is behind that node and no longer reaches d;
*   rst_n     each block's four level-1 RESET_B pins as MOS gates with the cells' sizes (the
*             dfrbpq_1's three 0.42 um NMOS and three 0.42 um PMOS, each latch's 0.74 um NMOS and
*             1.0 um PMOS: m = 21 each), channel and body on vss or vdd as the reset devices'
*             sources are, and Crs7: seven times harx_demux14_input's Crs (level 2's RESET_B pins)
*             plus 3 fF a block for the pins' Miller load, which the MOS stand-in lacks
*             (calibrated on the release edge in benches/blocks/dmx14_load.sp).
* Cost: 30 MOS against 728 for seven harx_demux14_input (ngspice's inventory of each alone,
*   one PSP instance a MOS whatever its m or fingers: benches/blocks/dmx14_load.sp).
* Calibration at tt (benches/blocks/dmx14_load.sp, from the schematic; the lane's chain: d1 from
*   a harx_cml2cmos, ck2 and ck4 from the divider chain on a converted 1.25 GHz clock, the eighth
*   stage as one harx_demux14_input, rst_n from a CMOS driver through 1 kohm), this load against
*   seven harx_demux14_input (full -> this load; delays at vdd/2, edges 20-80 %):
*     d1 (converter)  delay rise 155.0 -> 155.0 ps, fall 141.1 -> 141.1 ps; edges 17.3 / 17.3 ps
*                     -> 17.2 / 17.2 ps
*     ck2             ckc -> ck2 rise 208.9 -> 208.8 ps, fall 209.1 -> 209.1 ps; 20-80 % rise
*                     170.4 -> 170.5 ps, fall 105.1 -> 104.0 ps (-1.1 %)
*     ck4             ck2 -> ck4 rise 211.8 -> 211.2 ps, fall 200.1 -> 199.7 ps; rise 77.0 ->
*                     77.1 ps, fall 47.4 -> 47.4 ps
*     rst_n           driver edge -> vdd/2 548.2 -> 548.1 ps; 20-80 % rise 957 -> 935 ps (-2.3 %)
*   every delay within 0.6 ps and every edge within 2.3 % (load7_ok = 1).
.subckt harx_demux14_load7 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 rst_n vdd vss
Xck ck2 ck4 vdd vss harx_demux14_clk7
* ---- d1..d7: the delay cell's input stage into its next stage's gates
Xd1n n1 d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd1p n1 d1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd2n n2 d2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd2p n2 d2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd3n n3 d3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd3p n3 d3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd4n n4 d4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd4p n4 d4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd5n n5 d5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd5p n5 d5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd6n n6 d6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd6p n6 d6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd7n n7 d7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xd7p n7 d7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
* bench load: the delay cell's second-stage gates
Cn1 n1 vss 4.5f
Cn2 n2 vss 4.5f
Cn3 n3 vss 4.5f
Cn4 n4 vss 4.5f
Cn5 n5 vss 4.5f
Cn6 n6 vss 4.5f
Cn7 n7 vss 4.5f
* ---- rst_n: level 1's RESET_B gates of seven blocks, and level 2's as a capacitance
Xr1n vss rst_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=21 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xr2n vss rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=21 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
Xr1p vdd rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=21 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
Xr2p vdd rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=21 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* bench load: 7 x 26.5 fF (Crs) + 2 fF
Crs7 rst_n vss 187.5f
.ends harx_demux14_load7
