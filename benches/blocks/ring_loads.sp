* ring_loads.sp: the ring with its real loads, shared by benches/blocks/ring.sp, ring_sweep.sp,
* ring_push.sp and ring_enable.sp (included by them; not a bench of its own). Parameters vf,
* band and dvcc (a step of every vcc, for pushing) come from the including deck, and so does
* the source on rens (ring_en's driver).
*   supplies: vcc, vdd, and vccr (the ring's own vcc, for its current); harx_bias for vbn
*   vfine: a source through 1 kohm; b0..b2: CMOS levels from sources through 1 kohm
*   ring_en: through 1 kohm (a CMOS driver) from node rens, which the including deck drives
*     (a source at vdd for a free ring, a step for benches/blocks/ring_enable.sp)
*   i and q: six harx_cml_latch clock pairs each (the PD's load), 25 fF wire a side (harx_cdr's
*     15 fF and harx_alexander_pd's own 10 fF)
*   c135: one harx_cml_div2, loaded by a harx_cml_buf; vref: 20 fF of wire (harx_cdr's)
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
vcc  vcc  0 {vcc+dvcc}
vccr vccr 0 {vcc+dvcc}
vdd  vdd  0 {vdd}
xb vbn vcc vdd 0 harx_bias
.include circuits/top/harx_ring.sp
.include circuits/top/harx_cml_div2.sp
vvf vfs 0 {vf}
rvf vfs vfine 1k
vb0 b0s 0 {bit0*vdd}
vb1 b1s 0 {bit1*vdd}
vb2 b2s 0 {bit2*vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rren rens ring_en 1k
xring i_p i_n q_p q_n c135_p c135_n vfine vref b0 b1 b2 ring_en vbn vccr vdd 0 harx_ring
* ---- the PD's clock loads: six latch clock pairs on i and six on q (data held static at L1
* levels through 600 ohm; the clock pairs alternate polarity, as the PD's do)
vdl dl vcc -0.3
rdp vcc dp 600
rdn dl dn 600
xli1 dp dn i_p i_n li1p li1n vbn vcc 0 harx_cml_latch
xli2 dp dn i_n i_p li2p li2n vbn vcc 0 harx_cml_latch
xli3 dp dn i_p i_n li3p li3n vbn vcc 0 harx_cml_latch
xli4 dp dn i_n i_p li4p li4n vbn vcc 0 harx_cml_latch
xli5 dp dn i_p i_n li5p li5n vbn vcc 0 harx_cml_latch
xli6 dp dn i_n i_p li6p li6n vbn vcc 0 harx_cml_latch
xlq1 dp dn q_p q_n lq1p lq1n vbn vcc 0 harx_cml_latch
xlq2 dp dn q_n q_p lq2p lq2n vbn vcc 0 harx_cml_latch
xlq3 dp dn q_p q_n lq3p lq3n vbn vcc 0 harx_cml_latch
xlq4 dp dn q_n q_p lq4p lq4n vbn vcc 0 harx_cml_latch
xlq5 dp dn q_p q_n lq5p lq5n vbn vcc 0 harx_cml_latch
xlq6 dp dn q_n q_p lq6p lq6n vbn vcc 0 harx_cml_latch
* I and Q: harx_cdr's 15 fF a side to the PD and the PD's own 10 fF to its six clock pairs
Cwi1 i_p 0 25f
Cwi2 i_n 0 25f
Cwq1 q_p 0 25f
Cwq2 q_n 0 25f
* ---- c135: the first divider, its i output buffered
xdv c135_p c135_n dvi_p dvi_n dvq_p dvq_n vbn vcc 0 harx_cml_div2
xdb dvi_p dvi_n dbo_p dbo_n vbn vcc 0 harx_cml_buf
Cwc1 c135_p 0 15f
Cwc2 c135_n 0 15f
* vref: harx_cdr's 20 fF of wire to harx_cp's preset switch (off)
Cwvr vref 0 20f
* ---- operating point aid: harx_bias's state, held for the operating point only (.ic is
* released at t = 0). In this large deck Newton, gmin and source stepping often lost the
* bias's on state at tt (docs/notes/ring-op-convergence.md); a pseudo-transient start lands
* in its off state (vbn = 0.02 V). The values are the bias's own operating point at ss, tt
* and ff (loaded by this deck), as a quadratic in the corner's vcc parameter (2.375 / 2.5 /
* 2.625 V), so each corner starts within 0.1 mV of its solution.
.ic v(vbn)={0.9486+0.6428*(vcc-2.5)-1.1488*(vcc-2.5)*(vcc-2.5)} v(xb.a)={0.6949+0.7392*(vcc-2.5)-1.2224*(vcc-2.5)*(vcc-2.5)} v(xb.b)={0.6945+0.7432*(vcc-2.5)-1.2416*(vcc-2.5)*(vcc-2.5)}
.ic v(xb.pg)={0.5518+0.6176*(vcc-2.5)+0.9216*(vcc-2.5)*(vcc-2.5)} v(xb.y)={0.7652+0.9932*(vcc-2.5)-0.5280*(vcc-2.5)*(vcc-2.5)} v(xb.x)={1.7807+1.1416*(vcc-2.5)-2.1248*(vcc-2.5)*(vcc-2.5)}
