* harx_ring bench: frequency, swings, current, phases and worst Vce, with the ring's real loads
*
* The ring (circuits/top/harx_ring.sp) with the loads of benches/blocks/ring_loads.sp: the
* PD's six latch clock pairs on i and on q, a harx_cml_div2 (buffered) on c135, wires;
* vfine and the band through 1 kohm. Band 3, vfine 1.2 V. ring_en is held high (run) by a
* 1.2 V source through 1 kohm (a CMOS driver): the ring is free and starts from its balanced
* DC point (it is unstable there), no kick. The held state and the start on release are
* benches/blocks/ring_enable.sp.
* Run 6 ns (1 ps steps, 2 ps at most); figures over 4 to 6 ns:
*   freq_ghz       from the rising zero crossings of v(i_p) - v(i_n)
*   i_swing_mv     single-ended peak-to-peak of i_p (L2), q_swing_mv likewise
*   i_cm_v         mid level of i_p
*   o_swing_mv     single-ended peak-to-peak of stage 1's output (L1, unbuffered)
*   ring_ima       average current of the ring and its four buffers from vcc
*   ph_o2_deg, ph_q_deg, ph_c135_deg: lag of stage 2's output (unbuffered: its buffer is
*                  only an input pair, harx_ring), q's and c135's rising crossing after i's
*   iq_error_deg   ph_q_deg - 90
*   vce_max_npn13g2 / vce_max_npn13g2v: worst over stage 1 and buffer 1's devices (npn13G2v:
*                  the tails and stage 1's hold sink)
*   vce_sink_run   Vce of stage 1's hold sink (off; its collector is kept at 0 V in run)
*   i_rise_ps / i_fall_ps   20-80 % of i_p (L2, into the six clock pairs), first edges after 4 ns
*   start_ns       first time |v(i_p) - v(i_n)| passes half its final amplitude (start-up
*                  from the DC point, no kick)
.param vf=1.2 band=3 dvcc=0
.include benches/blocks/ring_loads.sp
* ring_en high (run) from a CMOS driver: 1.2 V through the 1 kohm of ring_loads.sp
vren rens 0 {vdd}
.control
set num_threads=1
option reltol=1e-4
tran 1p 6n 0 2p
let di = v(i_p)-v(i_n)
let dq = v(q_p)-v(q_n)
let d45 = v(xring.o2_p)-v(xring.o2_n)
let d135 = v(c135_p)-v(c135_n)
let t1 = 0
let t2 = 0
let tl = 0
let tq = 0
let t45 = 0
let t135 = 0
let ipmax = 0
let ipmin = 0
let qpmax = 0
let qpmin = 0
let opmax = 0
let opmin = 0
let icc = 0
let tr20 = 0
let tr80 = 0
let tf80 = 0
let tf20 = 0
let tst = 0
meas tran t1 when di=0 rise=1 from=4n
meas tran t2 when di=0 rise=2 from=4n
meas tran tl when di=0 rise=last from=4n
meas tran tq when dq=0 rise=1 from=$&t1
meas tran t45 when d45=0 rise=1 from=$&t1
meas tran t135 when d135=0 rise=1 from=$&t1
meas tran ipmax max v(i_p) from=4n to=6n
meas tran ipmin min v(i_p) from=4n to=6n
meas tran qpmax max v(q_p) from=4n to=6n
meas tran qpmin min v(q_p) from=4n to=6n
meas tran opmax max v(xring.o1_p) from=4n to=6n
meas tran opmin min v(xring.o1_p) from=4n to=6n
meas tran icc avg i(vccr) from=4n to=6n
let ilo = ipmin + 0.2*(ipmax-ipmin)
let ihi = ipmin + 0.8*(ipmax-ipmin)
let ahalf = 0.5*(ipmax-ipmin)
meas tran tr20 when v(i_p)=$&ilo rise=1 from=4n
meas tran tr80 when v(i_p)=$&ihi rise=1 from=$&tr20
meas tran tf80 when v(i_p)=$&ihi fall=1 from=4n
meas tran tf20 when v(i_p)=$&ilo fall=1 from=$&tf80
meas tran tst when di=$&ahalf rise=1
let w = (time ge 4e-9)
let vc1 = v(xring.o1_n)-v(xring.xs1.ep)
let vc2 = v(xring.o1_p)-v(xring.xs1.ep)
let vc3 = v(xring.o1_n)-v(xring.xs1.es)
let vc4 = v(xring.o1_p)-v(xring.xs1.es)
let vc5 = v(vccr)-v(i_p)
let vc6 = v(vccr)-v(i_n)
let vc7 = v(xring.xb1.a_n)-v(xring.xb1.e)
let vc8 = v(xring.xb1.a_p)-v(xring.xb1.e)
let vt1 = v(xring.xs1.ep)-v(xring.xs1.etp)
let vt2 = v(xring.xs1.es)-v(xring.xs1.ets)
let vt3 = v(i_p)-v(xring.xb1.ef1)
let vt4 = v(xring.xs1.xh)-v(xring.xs1.eh)
let m1 = vecmax(vc1*w - 1e30*(1-w))
let m2 = vecmax(vc2*w - 1e30*(1-w))
let m3 = vecmax(vc3*w - 1e30*(1-w))
let m4 = vecmax(vc4*w - 1e30*(1-w))
let m5 = vecmax(vc5*w - 1e30*(1-w))
let m6 = vecmax(vc6*w - 1e30*(1-w))
let m7 = vecmax(vc7*w - 1e30*(1-w))
let m8 = vecmax(vc8*w - 1e30*(1-w))
let n1 = vecmax(vt1*w - 1e30*(1-w))
let n2 = vecmax(vt2*w - 1e30*(1-w))
let n3 = vecmax(vt3*w - 1e30*(1-w))
let n4 = vecmax(vt4*w - 1e30*(1-w))
let ok = (t1 gt 4e-9)*(t2 gt t1)*(tl gt t2)*(tq gt t1)*(t45 gt t1)*(t135 gt t1)*(icc lt 0)
let ok = ok*((ipmax-ipmin) gt 0.05)*(tr80 gt tr20)*(tr20 gt 4e-9)*(tf20 gt tf80)*(tf80 gt 4e-9)*(tst gt 0)
if ok gt 0.5
  let tper = t2 - t1
  let ncyc = floor((tl - t1)/tper + 0.5)
  let per = (tl - t1)/ncyc
  let freq_ghz = 1e-9/per
  let i_swing_mv = (ipmax-ipmin)*1e3
  let q_swing_mv = (qpmax-qpmin)*1e3
  let i_cm_v = (ipmax+ipmin)/2
  let o_swing_mv = (opmax-opmin)*1e3
  let ring_ima = -icc*1e3
  let ph_o2_deg = (t45-t1)/per*360
  let ph_q_deg = (tq-t1)/per*360
  let ph_c135_deg = (t135-t1)/per*360
  let iq_error_deg = ph_q_deg - 90
  let vce_max_npn13g2 = max(max(max(m1,m2),max(m3,m4)),max(max(m5,m6),max(m7,m8)))
  let vce_max_npn13g2v = max(max(n1,n2),max(n3,n4))
  let vce_sink_run = n4
  let i_rise_ps = (tr80-tr20)*1e12
  let i_fall_ps = (tf20-tf80)*1e12
  let start_ns = tst*1e9
  echo "freq_ghz = $&freq_ghz"
  echo "i_rise_ps = $&i_rise_ps"
  echo "i_fall_ps = $&i_fall_ps"
  echo "start_ns = $&start_ns"
  echo "i_swing_mv = $&i_swing_mv"
  echo "q_swing_mv = $&q_swing_mv"
  echo "i_cm_v = $&i_cm_v"
  echo "o_swing_mv = $&o_swing_mv"
  echo "ring_ima = $&ring_ima"
  echo "ph_o2_deg = $&ph_o2_deg"
  echo "ph_q_deg = $&ph_q_deg"
  echo "ph_c135_deg = $&ph_c135_deg"
  echo "iq_error_deg = $&iq_error_deg"
  echo "vce_max_npn13g2 = $&vce_max_npn13g2"
  echo "vce_max_npn13g2v = $&vce_max_npn13g2v"
  echo "vce_sink_run = $&vce_sink_run"
else
  echo "ring: no oscillation found, or a measure failed"
end
.endc
.end
