* harx_rx_front: the harx slice from the pads to the eight 1.25 Gb/s CMOS streams and the CMOS
* clocks (everything but the eight CMOS 1:4 stages, which harx_rx adds)
*
* Ports: pad_p pad_n (in, from the channel), b0 b1 b2 pd_en tup tdn ring_en vctl_preset
*        div_rst_n (CMOS control, from the sequencer: ring_en low holds the ring stopped,
*        vctl_preset high holds vctl at the ring's reference vref, div_rst_n low resets the
*        CMOS dividers),
*        vctl (observable), s0 .. s7 (out, CMOS 1.25 Gb/s: s_j carries bit 8r + j),
*        ckc (CMOS 1.25 GHz), ck2 (CMOS 625 MHz), ck4 (CMOS 312.5 MHz, the word clock),
*        fdiv (CMOS 156.25 MHz = ring / 32), vcc (2.5 V), vdd (1.2 V), vss
*
* Data path: harx_rx_term -> harx_ctle x2 -> harx_cdr (half-rate PD: d0 even bits, d1 odd bits,
* both changing just after I falls) -> first 1:2 level (two harx_demux12 on ck25) -> four
* 2.5 Gb/s streams -> second 1:2 level (four harx_demux12 on ck125) -> eight 1.25 Gb/s streams ->
* eight harx_cml2cmos.
*
* Clock plan and timing (5 GHz period 200 ps, I rises at 0; t_l is a latch's clock-to-q, t_b a
* buffer's delay):
*   Xdiva is clocked by c135 crossed (its rising edge at 175 ps), so ck25's edges fall at
*     175 + t_l + t_b, near the middle of d0/d1's 200 ps windows (which start at 100 + t_l).
*   Xdmxa0 (d0) gives A0 = bit 4m (q0, sampled at ck25 rising) and A2 = 4m+2 (q1); Xdmxa1 (d1)
*     gives A1 = 4m+1 and A3 = 4m+3. All four change after ck25 falls.
*   Xdivb is clocked by ck25 as it is: its i output toggles t_l after ck25 rises, so ck125's
*     edges come t_l + t_b after a ck25 rising edge, 200 ps after the A streams change (they
*     change after ck25 falls): the second level samples A near the middle of its 400 ps
*     windows, late by t_l + t_b.
*   Xdmxb0..3 split A0..A3: s_j = bit 8r + j, with s0..s3 the q0 outputs (sampled at ck125
*     rising) of A0..A3 and s4..s7 their q1 outputs. All change after ck125 falls.
*   The CMOS clock ckc comes from Xdivb's i output through its own harx_cml2cmos: it rises when
*     i rises, 400 ps after the i fall that makes the streams change, so the CMOS stages sample
*     the streams near the middle of their 800 ps bits.
*   ck2 = ckc / 2, ck4 = ck2 / 2, fdiv = ck4 / 2 (harx_cmos_div2 chain).
* Clock loads: ck25 (one harx_cml_buf) drives two demux12 and Xdivb (12 latch clock pairs);
* ck125 comes from two harx_cml_buf, each driving two demux12 (10 latch clock pairs).
* Estimated wire loads: pads to the first CTLE (10 fF a side), CTLE to CTLE (5 fF), the clock
* runs ck25 and ck125 to their demultiplexers (20 fF a side each), the 1.25 GHz CMOS clock
* (20 fF).
* On-die decoupling of vdd: XMdcd, 300 pF of lv NMOS gate capacitance (4622 fingers of 5u / 1u,
*   gate on vdd, source, drain and bulk on vss; 64.9 fF a finger at 1.2 V), the slice's one
*   decoupling; it sits here rather than in harx_rx so that the transistor lane, which
*   instantiates this cell and one 1:4 stage, carries it. Its reasons, area and figures are in
*   harx_rx's header (benches/blocks/decap.sh).
.subckt harx_rx_front pad_p pad_n b0 b1 b2 pd_en tup tdn ring_en vctl_preset div_rst_n vctl
+ s0 s1 s2 s3 s4 s5 s6 s7 ckc ck2 ck4 fdiv vcc vdd vss
Xbias  vbn vcc vdd vss harx_bias
* ---- input: pads, termination, two CTLE stages
Xterm  pad_p pad_n vcc vss harx_rx_term
Xctle1 pad_p pad_n c1_p c1_n vbn vcc vss harx_ctle
Xctle2 c1_p c1_n din_p din_n vbn vcc vss harx_ctle
* ---- clock and data recovery
Xcdr   din_p din_n d0_p d0_n d1_p d1_n c135_p c135_n vctl b0 b1 b2 pd_en tup tdn
+      ring_en vctl_preset vbn vcc vdd vss harx_cdr
* ---- first 1:2 level, 2.5 GHz
Xdiva  c135_n c135_p a25i_p a25i_n a25q_p a25q_n vbn vcc vss harx_cml_div2
Xbufa  a25i_p a25i_n ck25_p ck25_n vbn vcc vss harx_cml_buf
Xdmxa0 d0_p d0_n ck25_p ck25_n a0_p a0_n a2_p a2_n vbn vcc vss harx_demux12
Xdmxa1 d1_p d1_n ck25_p ck25_n a1_p a1_n a3_p a3_n vbn vcc vss harx_demux12
* ---- second 1:2 level, 1.25 GHz
Xdivb  ck25_p ck25_n b125i_p b125i_n b125q_p b125q_n vbn vcc vss harx_cml_div2
Xbufb0 b125i_p b125i_n ck125a_p ck125a_n vbn vcc vss harx_cml_buf
Xbufb1 b125i_p b125i_n ck125b_p ck125b_n vbn vcc vss harx_cml_buf
Xdmxb0 a0_p a0_n ck125a_p ck125a_n l0_p l0_n l4_p l4_n vbn vcc vss harx_demux12
Xdmxb1 a1_p a1_n ck125a_p ck125a_n l1_p l1_n l5_p l5_n vbn vcc vss harx_demux12
Xdmxb2 a2_p a2_n ck125b_p ck125b_n l2_p l2_n l6_p l6_n vbn vcc vss harx_demux12
Xdmxb3 a3_p a3_n ck125b_p ck125b_n l3_p l3_n l7_p l7_n vbn vcc vss harx_demux12
* ---- CML to CMOS: eight streams and the 1.25 GHz clock
Xc2c0  l0_p l0_n s0 vcc vdd vss harx_cml2cmos
Xc2c1  l1_p l1_n s1 vcc vdd vss harx_cml2cmos
Xc2c2  l2_p l2_n s2 vcc vdd vss harx_cml2cmos
Xc2c3  l3_p l3_n s3 vcc vdd vss harx_cml2cmos
Xc2c4  l4_p l4_n s4 vcc vdd vss harx_cml2cmos
Xc2c5  l5_p l5_n s5 vcc vdd vss harx_cml2cmos
Xc2c6  l6_p l6_n s6 vcc vdd vss harx_cml2cmos
Xc2c7  l7_p l7_n s7 vcc vdd vss harx_cml2cmos
Xc2ck  b125i_p b125i_n ckc vcc vdd vss harx_cml2cmos
* ---- CMOS dividers: 625 MHz, 312.5 MHz (word clock), 156.25 MHz (fdiv = ring / 32)
Xdv2   ckc div_rst_n ck2 ck2b vdd vss harx_cmos_div2
Xdv4   ck2 div_rst_n ck4 ck4b vdd vss harx_cmos_div2
Xdv8   ck4 div_rst_n fdiv fdivb vdd vss harx_cmos_div2
* ---- estimated wire loads
Cwp1   pad_p vss 10f
Cwp2   pad_n vss 10f
Cwc1   c1_p vss 5f
Cwc2   c1_n vss 5f
Cwk1   ck25_p vss 20f
Cwk2   ck25_n vss 20f
Cwk3   ck125a_p vss 20f
Cwk4   ck125a_n vss 20f
Cwk5   ck125b_p vss 20f
Cwk6   ck125b_n vss 20f
Cwk7   ckc vss 20f
* the 1.25 Gb/s CML streams from the second 1:2 level to their converters (10 fF a side, the
* converters' headers assume it), the CMOS streams to the 1:4 stages (10 fF each), the CMOS
* clocks ck2 and ck4 to the eight 1:4 stages (30 fF each, as the divider's bench loads them),
* and vbn, the base line to some 600 unit tails across the slice (0.5 pF: about 3 mm of
* line; its series resistance is not modelled: the tails' base current is under 2 uA each)
Cwl0p  l0_p vss 10f
Cwl0n  l0_n vss 10f
Cwl1p  l1_p vss 10f
Cwl1n  l1_n vss 10f
Cwl2p  l2_p vss 10f
Cwl2n  l2_n vss 10f
Cwl3p  l3_p vss 10f
Cwl3n  l3_n vss 10f
Cwl4p  l4_p vss 10f
Cwl4n  l4_n vss 10f
Cwl5p  l5_p vss 10f
Cwl5n  l5_n vss 10f
Cwl6p  l6_p vss 10f
Cwl6n  l6_n vss 10f
Cwl7p  l7_p vss 10f
Cwl7n  l7_n vss 10f
Cws0   s0 vss 10f
Cws1   s1 vss 10f
Cws2   s2 vss 10f
Cws3   s3 vss 10f
Cws4   s4 vss 10f
Cws5   s5 vss 10f
Cws6   s6 vss 10f
Cws7   s7 vss 10f
Cwk8   ck2 vss 30f
Cwk9   ck4 vss 30f
Cwvbn  vbn vss 0.5p
* ---- on-die decoupling of vdd: 300 pF of lv NMOS gate capacitance (harx_rx's header says why)
XMdcd vss vdd vss vss sg13_lv_nmos w=5u l=1u ng=1 m=4622 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6
.ends harx_rx_front
