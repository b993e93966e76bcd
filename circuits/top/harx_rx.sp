* harx_rx: the whole harx receiver slice, from the pads to 32 bits at 312.5 MHz
*
* Ports: pad_p pad_n (in), b0 b1 b2 pd_en tup tdn ring_en vctl_preset div_rst_n (CMOS control
*        from the sequencer; div_rst_n also resets the eight 1:4 stages),
*        fdiv (out, ring / 32 = 156.25 MHz), ckw (out, 312.5 MHz word clock),
*        q0 .. q31 (out, CMOS at 312.5 MHz), vctl (observable), vcc (2.5 V), vdd (1.2 V), vss
* Word order: stream s_j (bit 8r + j) goes through its 1:4 stage to q(4j) .. q(4j+3), q(4j)
* the earliest, so q(4j + k) carries bit 8(4w + k) + j of the 32-bit word w.
* Topology: harx_rx_front and eight harx_demux14 on ck2 and ck4; ckw is ck4; on-die
* decoupling of vdd (inside harx_rx_front, so that the lane carries it).
* Decoupling (vdd): harx_rx_front's XMdcd, 4622 lv NMOS fingers of 5u / 1u, gate on vdd,
*   source, drain and bulk on vss: 300 pF of gate capacitance at 1.2 V (64.9 fF a finger,
*   13.0 fF/um2, from a small-signal run). Thin oxide is allowed: the node is vdd.
*   Why: the vdd wires (0.55 nH, benches/lib/harx_package.sp) carry the CMOS blocks' edge
*   currents, and with no decoupling the die's vdd rang in lines at the harmonics of 625 MHz
*   from 0.6 to 6.25 GHz. 300 pF makes a resonance with the wires at 392 MHz; it is not
*   excited: the blocks' current holds little there (0.17 mV of the undecoupled rail's
*   spectrum at 312.5 MHz, 0.03 at 468.75), and with the clock moved so that ck4 sits on it
*   the rail stayed as quiet. The same capacitor behind 1.35 ohm of rsil (the wires'
*   impedance with it, to damp that resonance) was tried and was worse: 8.7 and 8.5 mVpp.
*   No decoupling on vcc: its ripple is the board's 10 MHz, which no on-die capacitor of this
*   size reduces (the package's 30 mohm and 0.3 nH are 0.035 ohm at 10 MHz, 300 pF 53 ohm).
*   Area: gate 23,110 um2; with the fingers' diffusions and contacts about 0.05 mm2
*   (estimate, not drawn).
*   Figures (benches/blocks/decap.sh: the slice's CMOS blocks on vdd, all eight 1:4 stages
*   switching, and its 600 unit tails on vcc, behind the package with the board's 25 mVpp of
*   10 MHz on vcc; signoff sim benches/blocks/cmos.toml decap and decap_f1568 --corner tt,
*   2026-12-20, schematic; over 40 ns about the ripple's steepest slope), without / with
*   this decoupling: the die's vdd 51.5 / 4.4 mVpp (3.2 mVpp with the clock at 1568 MHz,
*   ck4 at 392 MHz); the die's vcc 36.9 / 24.1 mVpp (the board's share 23.8 mVpp in that
*   window; the rest is the tails' current following vbn, which follows vdd:
*   docs/notes/bias-vdd-ac-sensitivity.md); a unit tail's current 3.20 / 0.39 %pp. ss and ff
*   were not run. The decoupling sits in harx_rx_front, which the transistor lane
*   instantiates (with one harx_demux14 and the load of the other seven, which do not switch):
*   the lane carries it (docs/notes/decap-die-rails.md).
.subckt harx_rx pad_p pad_n b0 b1 b2 pd_en tup tdn ring_en vctl_preset div_rst_n fdiv ckw
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctl vcc vdd vss
Xfront pad_p pad_n b0 b1 b2 pd_en tup tdn ring_en vctl_preset div_rst_n vctl s0 s1 s2 s3 s4 s5 s6 s7 ckc ck2 ckw fdiv
+      vcc vdd vss harx_rx_front
Xw0 s0 ck2 ckw div_rst_n q0  q1  q2  q3  vdd vss harx_demux14
Xw1 s1 ck2 ckw div_rst_n q4  q5  q6  q7  vdd vss harx_demux14
Xw2 s2 ck2 ckw div_rst_n q8  q9  q10 q11 vdd vss harx_demux14
Xw3 s3 ck2 ckw div_rst_n q12 q13 q14 q15 vdd vss harx_demux14
Xw4 s4 ck2 ckw div_rst_n q16 q17 q18 q19 vdd vss harx_demux14
Xw5 s5 ck2 ckw div_rst_n q20 q21 q22 q23 vdd vss harx_demux14
Xw6 s6 ck2 ckw div_rst_n q24 q25 q26 q27 vdd vss harx_demux14
Xw7 s7 ck2 ckw div_rst_n q28 q29 q30 q31 vdd vss harx_demux14
.ends harx_rx
