* harx behavioural leaf blocks: same names and ports as circuits/*.sp, for closing the loop and
* debugging the lane bench before the transistors are in. They never feed a row: the lane bench
* uses the transistor cells from signoff's netlist, and these files are only read by
* benches/behavioural/ decks.
*
* CML signals follow the level plan of docs/blocks.md: L1 common mode vcc - 0.15 V, L2 common mode
* vcc - 1.0 V, 0.3 V single-ended swing. A block's differential state is a node x (volts of
* differential output, +/-0.3 V full swing) with a first-order settling time constant, and the
* outputs are x/2 either side of the common mode through 50 ohm. Each block draws a fixed supply
* current near the transistor design's so that energy figures are of the right order.

* ---- CML D latch: transparent while ck_p > ck_n, regenerative hold otherwise (tau 10 ps)
.subckt harx_cml_latch d_p d_n ck_p ck_n q_p q_n vbn vcc vss
Bx 0 x I = (0.3*tanh(10*(0.5*(1+tanh((v(ck_p)-v(ck_n))/0.03))*(v(d_p)-v(d_n)) + 0.5*(1-tanh((v(ck_p)-v(ck_n))/0.03))*v(x))) - v(x))/10
Cx x 0 1p
Bp qp0 0 V = v(vcc) - 0.15 + v(x)/2
Bn qn0 0 V = v(vcc) - 0.15 - v(x)/2
Rp qp0 q_p 50
Rn qn0 q_n 50
Bi vcc vss I = 0.5m
.ends harx_cml_latch

* ---- CML XOR: y = a xor b, high when a and b differ (tau 10 ps)
.subckt harx_cml_xor a_p a_n b_p b_n y_p y_n vbn vcc vss
Bx 0 x I = (-0.3*tanh(10*(v(a_p)-v(a_n)))*tanh(10*(v(b_p)-v(b_n))) - v(x))/10
Cx x 0 1p
Bp yp0 0 V = v(vcc) - 0.15 + v(x)/2
Bn yn0 0 V = v(vcc) - 0.15 - v(x)/2
Rp yp0 y_p 50
Rn yn0 y_n 50
Bi vcc vss I = 1.0m
.ends harx_cml_xor

* ---- CML buffer, L1 in, L2 out (tau 8 ps)
.subckt harx_cml_buf in_p in_n out_p out_n vbn vcc vss
Bx 0 x I = (0.3*tanh(10*(v(in_p)-v(in_n))) - v(x))/8
Cx x 0 1p
Bp op0 0 V = v(vcc) - 1.0 + v(x)/2
Bn on0 0 V = v(vcc) - 1.0 - v(x)/2
Rp op0 out_p 20
Rn on0 out_n 20
Bi vcc vss I = 2.0m
.ends harx_cml_buf

* ---- The ring's reference: 1.19 V behind 1 kohm, 0.42 mA from vcc (harx_ring_ref's level and
* current at tt)
.subckt harx_ring_ref vref vbn vcc vss
Bv vr0 vss V = 1.19
Rv vr0 vref 1k
Bi vcc vss I = 0.42m
.ends harx_ring_ref

* ---- Ring stage: primary and secondary inputs, fine and coarse control of its time constant.
* tau = 42 ps / (1 + 0.25*(vfine - 1.2)) * (1 + 0.06*band), band = b0 + 2 b1 + 4 b2
.subckt harx_ring_stage p_p p_n s_p s_n o_p o_n vfine b0 b1 b2 en vbn vcc vref vss
* en low holds the output at +0.3 V (o_p high), as the transistor stage's hold does
Bband band 0 V = (v(b0) > 0.6 ? 1 : 0) + (v(b1) > 0.6 ? 2 : 0) + (v(b2) > 0.6 ? 4 : 0)
Bx 0 x I = ((v(en) > 0.6 ? 0.3*tanh(6*((v(p_p)-v(p_n)) + 0.4*(v(s_p)-v(s_n)))) : 0.3) - v(x))*(1 + 0.25*(v(vfine)-1.2))/(1 + 0.06*v(band))/42
Cx x 0 1p
Bp op0 0 V = v(vcc) - 0.15 + v(x)/2
Bn on0 0 V = v(vcc) - 0.15 - v(x)/2
Rp op0 o_p 50
Rn on0 o_n 50
Bi vcc vss I = 1.5m
.ends harx_ring_stage

* ---- CTLE stage: lead network (zero 1.6 GHz, pole 4 GHz: 8 dB boost) and a 12 GHz output pole
.subckt harx_ctle in_p in_n out_p out_n vbn vcc vss
Ein n1 0 in_p in_n 1
R1 n1 n2 1.5k
C1 n1 n2 66f
R2 n2 0 1k
Bx 0 x I = (0.3*tanh(2.5*v(n2)/0.3*1.0) - v(x))/13.3
Cx x 0 1p
Bp op0 0 V = v(vcc) - 0.15 + v(x)/2
Bn on0 0 V = v(vcc) - 0.15 - v(x)/2
Rp op0 out_p 50
Rn on0 out_n 50
Bi vcc vss I = 2.5m
.ends harx_ctle

* ---- Termination: 50 ohm a side to vcc, 200 fF a pad
.subckt harx_rx_term pad_p pad_n vcc vss
Rtp pad_p vcc 50
Rtn pad_n vcc 50
Ctp pad_p vss 200f
Ctn pad_n vss 200f
.ends harx_rx_term

* ---- Charge pump: +Icp while up, -Icp while dn (pd_en = 1); +/-Itrim from tup/tdn (pd_en = 0)
* preset high pulls vctl to vref (the ring's reference) through 2 kohm (the transistor pump's
* preset switch)
.subckt harx_cp up_p up_n dn_p dn_n tup tdn pd_en preset vctl vref vbn vcc vdd vss
Bpre vctl vss I = (v(preset) > 0.6 ? 1 : 0)*(v(vctl) - v(vref))/2k
Bo vss vctl I = (v(pd_en) > 0.6 ? 1 : 0)*100u*(tanh((v(up_p)-v(up_n))/0.05) - tanh((v(dn_p)-v(dn_n))/0.05)) + (v(pd_en) > 0.6 ? 0 : 1)*10u*((v(tup) > 0.6 ? 1 : 0) - (v(tdn) > 0.6 ? 1 : 0))
Bi vcc vss I = 0.5m
.ends harx_cp

* ---- Loop filter: R1 in series with C1, C2 across
.subckt harx_loop_filter vctl vss
R1 vctl n1 500
C1 n1 vss 20p
C2 vctl vss 0.3p
.ends harx_loop_filter

* ---- CML to CMOS: 1.2 V CMOS out (tau 15 ps), 0.3 mA from vcc
.subckt harx_cml2cmos in_p in_n out vcc vdd vss
Bx 0 x I = (v(vdd)*0.5*(1 + tanh((v(in_p)-v(in_n))/0.03)) - v(x))/15
Cx x 0 1p
Bo o0 0 V = v(x)
Ro o0 out 100
Bi vcc vss I = 0.3m
.ends harx_cml2cmos

* ---- CMOS latch (internal to these models): transparent while ck is high
.subckt harx_bh_cmos_latch d ck q vdd vss
Bx 0 x I = (v(vdd)*0.5*(1 + tanh(20*((v(ck) > 0.5*v(vdd) ? v(d) : v(x)) - 0.5*v(vdd)))) - v(x))/20
Cx x 0 1p
Bo o0 0 V = v(x)
Ro o0 q 100
.ends harx_bh_cmos_latch

* ---- CMOS divide-by-2: toggles on ck rising; rst_n low holds q at 0
.subckt harx_cmos_div2 ck rst_n q qb vdd vss
Bck ckb 0 V = v(vdd) - v(ck)
Bdr dr 0 V = (v(rst_n) > 0.6 ? v(qb) : 0)
Xm dr ckb m vdd vss harx_bh_cmos_latch
Xs m ck q vdd vss harx_bh_cmos_latch
Bqb qb0 0 V = v(vdd) - v(q)
Rqb qb0 qb 100
Bi vdd vss I = 50u
.ends harx_cmos_div2

* ---- CMOS 1:4: ck2 both edges split d in two, ck4 both edges split again; outputs on ck4 rising
* (rst_n is not modelled: the comparison searches the word's phase)
.subckt harx_demux14 d ck2 ck4 rst_n q0 q1 q2 q3 vdd vss
Bck2b ck2b 0 V = v(vdd) - v(ck2)
Bck4b ck4b 0 V = v(vdd) - v(ck4)
* first level: a samples on ck2 rising (even bits), b on ck2 falling (odd bits), aligned to ck2 rising
Xa1 d ck2b a1 vdd vss harx_bh_cmos_latch
Xa2 a1 ck2 a vdd vss harx_bh_cmos_latch
Xb1 d ck2 b1 vdd vss harx_bh_cmos_latch
Xb2 b1 ck2b b2 vdd vss harx_bh_cmos_latch
Xb3 b2 ck2 b vdd vss harx_bh_cmos_latch
* second level on ck4: each of a, b split into two, all four aligned to ck4 rising
Xc1 a ck4b c1 vdd vss harx_bh_cmos_latch
Xc2 c1 ck4 c2 vdd vss harx_bh_cmos_latch
Xd1 a ck4 d1 vdd vss harx_bh_cmos_latch
Xd2 d1 ck4b d2 vdd vss harx_bh_cmos_latch
Xd3 d2 ck4 d3 vdd vss harx_bh_cmos_latch
Xe1 b ck4b e1 vdd vss harx_bh_cmos_latch
Xe2 e1 ck4 e2 vdd vss harx_bh_cmos_latch
Xf1 b ck4 f1 vdd vss harx_bh_cmos_latch
Xf2 f1 ck4b f2 vdd vss harx_bh_cmos_latch
Xf3 f2 ck4 f3 vdd vss harx_bh_cmos_latch
* bit order, as the behavioural lane's comparison found it: f3, d3, e2, c2 (earliest first)
Rq0 f3 q0 10
Rq1 d3 q1 10
Rq2 e2 q2 10
Rq3 c2 q3 10
Bi vdd vss I = 200u
.ends harx_demux14

* harx_bias is not modelled here: the behavioural lane uses the transistor bias generator
* (the cell that benches/behavioural/behavioural.toml lists).
