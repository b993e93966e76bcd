* harx_ring enable bench: the held state (ring_en low) and the start on release
*
* The ring with the loads of benches/blocks/ring_loads.sp (PD clock pairs on i and q, a divider
* on c135, wires, harx_bias), band 3, vfine 1.2 V. ring_en comes from a 1.2 V source through
* 1 kohm (ring_loads.sp), low at the operating point and released (0 to vdd, 50 ps edge) at
* t_rel = 0.3 ns. The operating point has no .ic on the ring (only harx_bias's own state,
* ring_loads.sp, docs/notes/ring-op-convergence.md): it is solved with stage 1 held.
* Run 5 ns (1 ps steps, 2 ps at most). Figures:
*   hold_d1_mv .. hold_d4_mv   held differential levels of stage 1..4 (o_p - o_n, L1) at the
*                              operating point
*   hold_i_mv                  held v(i_p) - v(i_n) (L2, buffer of stage 1)
*   hold_vce_npn13g2, hold_vce_npn13g2v   worst Vce in hold over every HBT of the ring (four
*                              stages with their hold circuits, four buffers)
*   hold_vbc_max               worst (most forward) Vbc in hold over the same HBTs
*   hold_ima                   current of the ring and its buffers from vcc in hold
*   hold_sink_vbc, hold_sink_xh   Vbc of stage 1's hold sink (npn13G2v, 8 units) and its
*                              collector xh (the cascode's source) in hold
*   t_full_ps                  from ring_en crossing vdd/2 to the first full swing: after o1
*                              (stage 1's differential output, held positive) has crossed
*                              zero, the first time it passes 0.9 of its final peak (2.5 to
*                              5 ns) in either direction
*   t_full_cycles              t_full_ps in periods of the frequency after release
*   t_i_ps                     the same on i (v(i_p) - v(i_n), the buffer of stage 1)
*   freq_ghz                   from the rising zero crossings of v(i_p) - v(i_n), 2.5 to 5 ns
*   ph_q_deg, ph_q_late_deg    lag of q's rising crossing after i's, first one after 2.5 ns
*                              and after 4.5 ns (90 ideal; the start leaves a slow residue)
*   vce_run_npn13g2v           the hold sink's Vce of stage 1 after release, worst over 2.5 to
*                              5 ns (its collector decays to 0 V through the 100 kohm keeper)
.param vf=1.2 band=3 dvcc=0 t_rel=0.3n
.include benches/blocks/ring_loads.sp
vren rens 0 pwl(0 0 {t_rel} 0 {t_rel+50p} {vdd})
.control
set num_threads=1
option reltol=1e-4
tran 1p 5n 0 2p
let d1 = v(xring.o1_p)-v(xring.o1_n)
let d2 = v(xring.o2_p)-v(xring.o2_n)
let d3 = v(xring.o3_p)-v(xring.o3_n)
let d4 = v(xring.o4_p)-v(xring.o4_n)
let di = v(i_p)-v(i_n)
let dq = v(q_p)-v(q_n)
let vdv = v(vdd)
let vh = vdv[0]/2
let ten = 0
let t1 = 0
let t2 = 0
let tl = 0
let tq = 0
let a1 = 0
let ai = 0
let vrun = -1
meas tran ten when v(ring_en)=$&vh rise=1
meas tran t1 when di=0 rise=1 from=2.5n
meas tran t2 when di=0 rise=2 from=2.5n
meas tran tl when di=0 rise=last from=2.5n
let t4 = 0
let tq4 = 0
let t5 = 0
meas tran tq when dq=0 rise=1 from=$&t1
meas tran t4 when di=0 rise=1 from=4.5n
meas tran t5 when di=0 rise=2 from=4.5n
meas tran tq4 when dq=0 rise=1 from=$&t4
meas tran a1 max d1 from=2.5n to=5n
meas tran ai max di from=2.5n to=5n
let m1 = -0.9*a1
let mi = -0.9*ai
let p1 = 0.9*a1
let pi = 0.9*ai
let tz1 = 0
let tzi = 0
let tf1 = 0
let tr1 = 0
let tfi = 0
let tri = 0
meas tran tz1 when d1=0 fall=1 from=$&ten
meas tran tzi when di=0 fall=1 from=$&ten
meas tran tf1 when d1=$&m1 fall=1 from=$&tz1
meas tran tr1 when d1=$&p1 rise=1 from=$&tz1
meas tran tfi when di=$&mi fall=1 from=$&tzi
meas tran tri when di=$&pi rise=1 from=$&tzi
let vsk = v(xring.xs1.xh)-v(xring.xs1.eh)
meas tran vrun max vsk from=2.5n to=5n
let hv_g = (v(xring.o1_n)-v(xring.xs1.ep))[0]
let hv_g = max(hv_g, (v(xring.o1_p)-v(xring.xs1.ep))[0])
let hv_g = max(hv_g, (v(xring.o1_n)-v(xring.xs1.es))[0])
let hv_g = max(hv_g, (v(xring.o1_p)-v(xring.xs1.es))[0])
let hv_g = max(hv_g, (v(xring.xb1.a_n)-v(xring.xb1.e))[0])
let hv_g = max(hv_g, (v(xring.xb1.a_p)-v(xring.xb1.e))[0])
let hv_g = max(hv_g, (v(vccr)-v(i_p))[0])
let hv_g = max(hv_g, (v(vccr)-v(i_n))[0])
let hv_g = max(hv_g, (v(xring.o2_n)-v(xring.xs2.ep))[0])
let hv_g = max(hv_g, (v(xring.o2_p)-v(xring.xs2.ep))[0])
let hv_g = max(hv_g, (v(xring.o2_n)-v(xring.xs2.es))[0])
let hv_g = max(hv_g, (v(xring.o2_p)-v(xring.xs2.es))[0])
let hv_g = max(hv_g, (v(xring.da_n)-v(xring.dde))[0])
let hv_g = max(hv_g, (v(xring.da_p)-v(xring.dde))[0])
let hv_g = max(hv_g, (v(xring.o3_n)-v(xring.xs3.ep))[0])
let hv_g = max(hv_g, (v(xring.o3_p)-v(xring.xs3.ep))[0])
let hv_g = max(hv_g, (v(xring.o3_n)-v(xring.xs3.es))[0])
let hv_g = max(hv_g, (v(xring.o3_p)-v(xring.xs3.es))[0])
let hv_g = max(hv_g, (v(xring.xb3.a_n)-v(xring.xb3.e))[0])
let hv_g = max(hv_g, (v(xring.xb3.a_p)-v(xring.xb3.e))[0])
let hv_g = max(hv_g, (v(vccr)-v(q_p))[0])
let hv_g = max(hv_g, (v(vccr)-v(q_n))[0])
let hv_g = max(hv_g, (v(xring.o4_n)-v(xring.xs4.ep))[0])
let hv_g = max(hv_g, (v(xring.o4_p)-v(xring.xs4.ep))[0])
let hv_g = max(hv_g, (v(xring.o4_n)-v(xring.xs4.es))[0])
let hv_g = max(hv_g, (v(xring.o4_p)-v(xring.xs4.es))[0])
let hv_g = max(hv_g, (v(xring.xb4.a_n)-v(xring.xb4.e))[0])
let hv_g = max(hv_g, (v(xring.xb4.a_p)-v(xring.xb4.e))[0])
let hv_g = max(hv_g, (v(vccr)-v(c135_p))[0])
let hv_g = max(hv_g, (v(vccr)-v(c135_n))[0])
let hv_v = (v(xring.xs1.ep)-v(xring.xs1.etp))[0]
let hv_v = max(hv_v, (v(xring.xs1.es)-v(xring.xs1.ets))[0])
let hv_v = max(hv_v, (v(xring.xs1.xh)-v(xring.xs1.eh))[0])
let hv_v = max(hv_v, (v(xring.xb1.e)-v(xring.xb1.et))[0])
let hv_v = max(hv_v, (v(i_p)-v(xring.xb1.ef1))[0])
let hv_v = max(hv_v, (v(i_n)-v(xring.xb1.ef2))[0])
let hv_v = max(hv_v, (v(xring.xs2.ep)-v(xring.xs2.etp))[0])
let hv_v = max(hv_v, (v(xring.xs2.es)-v(xring.xs2.ets))[0])
let hv_v = max(hv_v, (v(xring.xs2.xh)-v(xring.xs2.eh))[0])
let hv_v = max(hv_v, (v(xring.dde)-v(xring.ddt))[0])
let hv_v = max(hv_v, (v(xring.xs3.ep)-v(xring.xs3.etp))[0])
let hv_v = max(hv_v, (v(xring.xs3.es)-v(xring.xs3.ets))[0])
let hv_v = max(hv_v, (v(xring.xs3.xh)-v(xring.xs3.eh))[0])
let hv_v = max(hv_v, (v(xring.xb3.e)-v(xring.xb3.et))[0])
let hv_v = max(hv_v, (v(q_p)-v(xring.xb3.ef1))[0])
let hv_v = max(hv_v, (v(q_n)-v(xring.xb3.ef2))[0])
let hv_v = max(hv_v, (v(xring.xs4.ep)-v(xring.xs4.etp))[0])
let hv_v = max(hv_v, (v(xring.xs4.es)-v(xring.xs4.ets))[0])
let hv_v = max(hv_v, (v(xring.xs4.xh)-v(xring.xs4.eh))[0])
let hv_v = max(hv_v, (v(xring.xb4.e)-v(xring.xb4.et))[0])
let hv_v = max(hv_v, (v(c135_p)-v(xring.xb4.ef1))[0])
let hv_v = max(hv_v, (v(c135_n)-v(xring.xb4.ef2))[0])
let hbc = (v(xring.o4_n)-v(xring.o1_n))[0]
let hbc = max(hbc, (v(xring.o4_p)-v(xring.o1_p))[0])
let hbc = max(hbc, (v(xring.o3_n)-v(xring.o1_n))[0])
let hbc = max(hbc, (v(xring.o3_p)-v(xring.o1_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs1.ep))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs1.es))[0])
let hbc = max(hbc, (v(xring.xs1.bh)-v(xring.xs1.xh))[0])
let hbc = max(hbc, (v(xring.o1_p)-v(xring.xb1.a_n))[0])
let hbc = max(hbc, (v(xring.o1_n)-v(xring.xb1.a_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xb1.e))[0])
let hbc = max(hbc, (v(xring.xb1.a_p)-v(vccr))[0])
let hbc = max(hbc, (v(xring.xb1.a_n)-v(vccr))[0])
let hbc = max(hbc, (v(vbn)-v(i_p))[0])
let hbc = max(hbc, (v(vbn)-v(i_n))[0])
let hbc = max(hbc, (v(xring.o1_p)-v(xring.o2_n))[0])
let hbc = max(hbc, (v(xring.o1_n)-v(xring.o2_p))[0])
let hbc = max(hbc, (v(xring.o4_n)-v(xring.o2_n))[0])
let hbc = max(hbc, (v(xring.o4_p)-v(xring.o2_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs2.ep))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs2.es))[0])
let hbc = max(hbc, (v(xring.xs2.bh)-v(xring.xs2.xh))[0])
let hbc = max(hbc, (v(xring.o2_p)-v(xring.da_n))[0])
let hbc = max(hbc, (v(xring.o2_n)-v(xring.da_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.dde))[0])
let hbc = max(hbc, (v(xring.da_p)-v(vccr))[0])
let hbc = max(hbc, (v(xring.da_n)-v(vccr))[0])
let hbc = max(hbc, (v(xring.o2_p)-v(xring.o3_n))[0])
let hbc = max(hbc, (v(xring.o2_n)-v(xring.o3_p))[0])
let hbc = max(hbc, (v(xring.o1_p)-v(xring.o3_n))[0])
let hbc = max(hbc, (v(xring.o1_n)-v(xring.o3_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs3.ep))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs3.es))[0])
let hbc = max(hbc, (v(xring.xs3.bh)-v(xring.xs3.xh))[0])
let hbc = max(hbc, (v(xring.o3_p)-v(xring.xb3.a_n))[0])
let hbc = max(hbc, (v(xring.o3_n)-v(xring.xb3.a_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xb3.e))[0])
let hbc = max(hbc, (v(xring.xb3.a_p)-v(vccr))[0])
let hbc = max(hbc, (v(xring.xb3.a_n)-v(vccr))[0])
let hbc = max(hbc, (v(vbn)-v(q_p))[0])
let hbc = max(hbc, (v(vbn)-v(q_n))[0])
let hbc = max(hbc, (v(xring.o3_p)-v(xring.o4_n))[0])
let hbc = max(hbc, (v(xring.o3_n)-v(xring.o4_p))[0])
let hbc = max(hbc, (v(xring.o2_p)-v(xring.o4_n))[0])
let hbc = max(hbc, (v(xring.o2_n)-v(xring.o4_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs4.ep))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xs4.es))[0])
let hbc = max(hbc, (v(xring.xs4.bh)-v(xring.xs4.xh))[0])
let hbc = max(hbc, (v(xring.o4_p)-v(xring.xb4.a_n))[0])
let hbc = max(hbc, (v(xring.o4_n)-v(xring.xb4.a_p))[0])
let hbc = max(hbc, (v(vbn)-v(xring.xb4.e))[0])
let hbc = max(hbc, (v(xring.xb4.a_p)-v(vccr))[0])
let hbc = max(hbc, (v(xring.xb4.a_n)-v(vccr))[0])
let hbc = max(hbc, (v(vbn)-v(c135_p))[0])
let hbc = max(hbc, (v(vbn)-v(c135_n))[0])
let hold_d1_mv = d1[0]*1e3
let hold_d2_mv = d2[0]*1e3
let hold_d3_mv = d3[0]*1e3
let hold_d4_mv = d4[0]*1e3
let hold_i_mv = di[0]*1e3
let hold_vce_npn13g2 = hv_g
let hold_vce_npn13g2v = hv_v
let hold_vbc_max = hbc
let icc = i(vccr)
let hold_ima = -icc[0]*1e3
let hold_sink_vbc = (v(xring.xs1.bh)-v(xring.xs1.xh))[0]
let hold_sink_xh = v(xring.xs1.xh)[0]
let ok = (ten gt 0)*(t1 gt 2.5e-9)*(t2 gt t1)*(tl gt t2)*(tq gt t1)*(tz1 gt ten)*(tzi gt ten)*(tf1 gt tz1)*(tr1 gt tz1)*(tfi gt tzi)*(tri gt tzi)*(a1 gt 0.05)*(ai gt 0.05)*(vrun gt -0.5)*(t5 gt t4)*(tq4 gt t4)
if ok gt 0.5
  let ncyc = floor((tl - t1)/(t2 - t1) + 0.5)
  let per = (tl - t1)/ncyc
  let freq_ghz = 1e-9/per
  let ph_q_deg = (tq-t1)/per*360
  let ph_q_late_deg = (tq4-t4)/per*360
  let t_full_ps = (min(tf1,tr1)-ten)*1e12
  let t_full_cycles = (min(tf1,tr1)-ten)/per
  let t_i_ps = (min(tfi,tri)-ten)*1e12
  let vce_run_npn13g2v = vrun
  echo "hold_d1_mv = $&hold_d1_mv"
  echo "hold_d2_mv = $&hold_d2_mv"
  echo "hold_d3_mv = $&hold_d3_mv"
  echo "hold_d4_mv = $&hold_d4_mv"
  echo "hold_i_mv = $&hold_i_mv"
  echo "hold_vce_npn13g2 = $&hold_vce_npn13g2"
  echo "hold_vce_npn13g2v = $&hold_vce_npn13g2v"
  echo "hold_vbc_max = $&hold_vbc_max"
  echo "hold_ima = $&hold_ima"
  echo "hold_sink_vbc = $&hold_sink_vbc"
  echo "hold_sink_xh = $&hold_sink_xh"
  echo "t_full_ps = $&t_full_ps"
  echo "t_full_cycles = $&t_full_cycles"
  echo "t_i_ps = $&t_i_ps"
  echo "freq_ghz = $&freq_ghz"
  echo "ph_q_deg = $&ph_q_deg"
  echo "ph_q_late_deg = $&ph_q_late_deg"
  echo "vce_run_npn13g2v = $&vce_run_npn13g2v"
else
  echo "ring_enable: no start after release, or a measure failed"
end
.endc
.end
