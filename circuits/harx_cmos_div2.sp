* harx_cmos_div2: CMOS divide-by-2, a true single-phase-clock (TSPC) flip-flop with its
* inverted output fed back, a static output inverter, and an active-low reset
*
* Ports: ck (in, 1.2 V CMOS, up to 1.25 GHz), rst_n (in, 1.2 V CMOS, active low: the
*        sequencer's div_rst_n, through its driver's 1 kohm; 0.8 um of gate here), q (out,
*        ck/2, full swing, drives a clock net of about 100 fF), qb (out, the complement of q from
*        one sg13g2_inv_1: light loads only), vdd (1.2 V), vss
*
* Topology (positive-edge TSPC D flip-flop with D = qn, qn being its own inverted output):
*   stage 1  XP1 XP2 XN1: x = not qn while ck is low (x holds while ck is high)
*   stage 2  XP6 XP3 XN2 XN3: y precharged high while ck is low; y = not x while ck is high
*   stage 3  XP4 XN4 XN5: qn = not y while ck is high; qn holds while ck is low
*   output   XP5 XN6 (static inverter): q = not qn, the divided clock
*   qb       Xqb sg13g2_inv_1 on q
*   reset    XP7 XN8: rst = not rst_n; XP6 (in series with y's precharge device XP3) and XN7
*            (y to vss), both on rst
* qn takes not(qn) at every rising ck edge, so q toggles once a ck period: q changes a
* fixed delay after each rising edge of ck, and its duty cycle is set by the balance of
* its rise and fall delays (below), not by ck's duty cycle.
* Dynamic nodes: x (while ck is high), y (precharged, while ck is high and x is low) and qn
* (while ck is low), each held at most half a ck period: 1.6 ns in the slowest use (ck =
* 312.5 MHz, the fdiv divider).
*
* Reset (rst_n low): rst is high, XP6 cuts y's precharge and XN7 holds y low, so XP4 holds qn
*   high and XN5 is off: q = 0, qb = 1, and XN1 (on qn) holds x low. Every node that carries a
*   logic value (x, y, qn, q, qb, rst) is driven to a rail whatever ck does: static low, static
*   high or toggling (benches/blocks/div_rst.sp). ck toggling only kicks x, y and qn through the
*   gate-drain capacitance of XP2, XP3 and XN4 (59, 52 and 27 mV at tt), and they return; q moves
*   0.6 mV. The stack mid-nodes n1 n2 n3 n4 sit, when both devices beside them are off, at a
*   level their leakage sets (a single DC solution: no state is stored there). XN7 is the only
*   reset device on a switching node; the others are on y's precharge path or static.
* Release (rst_n rises): XN7 turns off and XP6 on; y precharges while ck is low, and the next
*   rising ck edge makes y stay high (x is low), qn fall and q rise. So q's FIRST RISING EDGE
*   comes on the first rising edge of ck that reaches the ck pin at least t_rec after rst_n
*   crosses vdd/2 at the rst_n pin, with q's normal delay. t_rec (benches/blocks/div_rst.sp: the
*   lane's reset net, two dividers and eight stages' RESET_B pins on 1 kohm from an sg13g2_inv_2,
*   about a 0.9 ns 20-80 % rise) is 368 ps at tt, 523 ps at ss, 261 ps at ff. A ck edge that
*   comes less than t_rec after the crossing gives a late first q edge or none (q then rises on
*   the next ck rising edge). When q first rises, rst_n has reached at least 0.95 V at tt
*   (0.94 V of 1.14 V at ss, 0.96 V of 1.26 V at ff): the cells on ck2 and ck4 are out of reset
*   by their first clock edge.
* A chain (ck2 -> ck4 -> fdiv) on one rst_n starts on one ckc edge: each later divider's first ck
*   rising edge is the earlier one's first q edge, which comes at least t_rec plus one divider
*   delay after the release (div_probe: start_ok = 1). That fixes which ckc edges form a word
*   (circuits/harx_demux14.sp).
*
* Sizes and reasons (all thin-oxide, L = 0.13 um: every node is on the 1.2 V domain):
*   XP1 XP2 1 um, XN1 0.5 um: stage 1 only has to set x within half a ck period (400 ps
*     at 1.25 GHz); small, so qn carries little extra load.
*   XP3 1 um, XN2 XN3 1.5 um: y's fall (stage 2 evaluating) starts the slower path
*     (ck -> y -> qn -> q falling, three stages), so its pull-down stack is the wider.
*   XP6 2 um: in series with XP3 on y's precharge, at twice XP3's width (the pair about 1.5 times
*     XP3's resistance); y's precharge happens while ck is low and is on no delay path, and XP6 is
*     on the vdd side so that y gains no capacitance from it.
*   XN7 0.15 um (the kit's least width): it only has to pull y low during a long reset; at its
*     width it adds about 0.2 fF to y, and its off-state leakage about a tenth to XN2's (0.15
*     against 1.5 um): the fdiv stage still holds y for 1.6 ns at ss, 125 C (below).
*   XP7 0.5 um, XN8 0.3 um: the reset inverter drives only XP6's and XN7's gates (about 3 fF);
*     small, so rst_n, a slow net shared by eleven blocks, sees 0.8 um of gate here.
*   XP4 3 um, XN4 XN5 1.2 um: balance the two paths to q: qn rising through XP4 (after y
*     falls) is made fast, qn falling through the XN4-XN5 stack (one stage after ck) slow,
*     so that q's rise and fall delays agree: within 1 ps on the ck2 net, 11 to 15 ps on
*     ck4's lighter one, 15 to 28 ps on fdiv's 10 fF (duty cycles below).
*   XP5 6 um, XN6 3.6 um (2 fingers each): drive the ck2 net of the lane (eight harx_demux14,
*     each four first-level clock pins, Cwc2 and its ck4 buffer on the next net; the next
*     divider; an estimated 30 fF of wire). That load is larger than first estimated (32 pins,
*     not 8): ck2's 20-80% rise is 170 ps at tt (below), not 70 ps. It is a clean edge on a
*     1.6 ns period and every first-level cell sees the same one, so both ck2 edges sample
*     alike; a stronger output stage would load qn and slow the TSPC stage (not changed).
*   Xqb sg13g2_inv_1: the complement for a light load, 2.5 fF on q.
*
* Reset figures (benches/blocks/div_rst.sp, from the schematic: ck from an sg13g2_inv_2 at
* 1.25 GHz, q on the lane's ck2 load, rst_n on the lane's reset net):
*                               tt          ss          ff
*   ck static low / high        every logic node within 20 mV of its rail (rst_static_ok = 1)
*   ck toggling: q highest      0.56        0.58        0.48 mV
*   x / y highest, qn lowest    59 / 52 / 1173  58 / 51 / 1115  57 / 54 / 1235 mV
*   recovery t_rec              368         523         261 ps
*   rst_n when q first rises    0.95        0.94        0.96 V
*   ck2 -> ck4 start together   chain_ok = 1 at all three
* The reset's cost (div_probe at tt, from the schematic, the same loads with and without the
* reset devices; delays at vdd/2 from the input's rising edge):
*                      without     with
*   ckc -> ck2 r / f   209.4 / 207.6   209.2 / 208.9 ps
*   ck2 -> ck4 r / f   211.7 / 198.4   211.1 / 200.3 ps
*   ck4 -> fdiv r / f  133.2 / 152.8   132.5 / 154.6 ps
*   ck2 20-80% rise    169.5           170.1 ps
*   vdd current        169.5 / 44.7 / 12.2   169.7 / 44.7 / 12.3 uA (ck2 / ck4 / fdiv stage)
* q's falling delay grows by 1.3 to 1.9 ps (under 1 %: XN7's drain on y), its rising delay
* shrinks by under 0.7 ps.
*
* Figures (benches/blocks/div_probe.sp, from the schematic: the 1.25 GHz CML clock through
* 600 ohm a side into harx_cml2cmos, then three of these with the lane's loads: eight
* harx_demux14_input on ck2 and ck4, 30 fF of wire each, fdiv 10 fF; rst_n released at 2 ns
* through 1 kohm; delays from the input's rising edge at vdd/2):
*                      tt          ss          ff
*   ckc -> ck2 rise    209 ps      289 ps      154 ps
*   ckc -> ck2 fall    209 ps      288 ps      155 ps
*   ck2 duty cycle     50.1 %      50.0 %      50.1 %
*   ck2 20-80% rise    171 ps      229 ps      123 ps
*   ck2 -> ck4 r / f   211 / 200   291 / 276   154 / 143 ps
*   ck4 duty cycle     49.7 %      49.6 %      49.7 %
*   ck4 -> fdiv r / f  132 / 155   185 / 213   98 / 113 ps
*   fdiv duty cycle    50.4 %      50.5 %      50.2 %
*   fdiv periods       6.4 ns each (fdiv_ok = 1) at all three: at ss (125 C) the fdiv stage
*                      holds its dynamic nodes for 1.6 ns (ck4 = 312.5 MHz) and still divides
*   reset              ck2, ck4, fdiv below 20 mV while rst_n is low and ckc runs, and the three
*                      start on one ckc edge (rst_hold_ok = 1, start_ok = 1) at all three
*   vdd current        ck2 stage 170 uA (with its 8-stage load), ck4 stage 45 uA, fdiv stage
*                      12 uA at tt (156 / 42 / 11 uA ss, 185 / 48 / 13 uA ff)
.subckt harx_cmos_div2 ck rst_n q qb vdd vss
* ---- reset: rst = not rst_n
XP7 rst rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XN8 rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
* ---- stage 1: x = not qn while ck is low
XP1 n1 qn  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XP2 x  ck  n1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XN1 x  qn  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* ---- stage 2: y precharged while ck is low (XP6 on unless reset), y = not x while ck is high;
*      reset: XP6 off, XN7 holds y low
XP6 n4 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XP3 y  ck  n4  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XN2 y  x   n2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
XN3 n2 ck  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
XN7 y  rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07
* ---- stage 3: qn = not y while ck is high (in reset y is low: XP4 holds qn high)
XP4 qn y   vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XN4 qn ck  n3  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XN5 n3 y   vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
* ---- output: static inverter, q = not qn
XP5 q  qn  vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06
XN6 q  qn  vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224e-12 ad=6.84e-13 ps=8.56e-06 pd=4.36e-06
* ---- complement for light loads
Xqb qb q vdd vss sg13g2_inv_1
.ends harx_cmos_div2
