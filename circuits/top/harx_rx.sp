* harx_rx: the whole harx receiver slice, from the pads to 32 bits at 312.5 MHz
*
* Ports: pad_p pad_n (in), b0 b1 b2 pd_en tup tdn ring_en vctl_preset div_rst_n (CMOS control
*        from the sequencer; div_rst_n also resets the eight 1:4 stages),
*        fdiv (out, ring / 32 = 156.25 MHz), ckw (out, 312.5 MHz word clock),
*        q0 .. q31 (out, CMOS at 312.5 MHz), vctl (observable), vcc (2.5 V), vdd (1.2 V), vss
* Word order: stream s_j (bit 8r + j) goes through its 1:4 stage to q(4j) .. q(4j+3), q(4j)
* the earliest, so q(4j + k) carries bit 8(4w + k) + j of the 32-bit word w.
* Topology: harx_rx_front and eight harx_demux14 on ck2 and ck4; ckw is ck4.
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
