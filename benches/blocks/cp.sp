* harx_cp at one corner: PD path and trim path, driven by harx_cml_xor cells, loaded by
* harx_loop_filter
*
* Drive: up and dn each come from a harx_cml_xor (the PD's XORs, 600 ohm rppd loads, 0.5 mA
* tail, L1 levels vcc / vcc - 0.3 V), whose a input is held at 0
* and whose b input is driven at L1 through 600 ohm with 20 ps 20-80 % edges (33 ps 0-100 %),
* so y = b: the pump's inputs carry a real XOR's levels, edges and source impedance. The
* sequencer's CMOS inputs (tup, tdn, pd_en, preset) come through 1 kohm with 100 ps edges. vctl drives
* harx_loop_filter (instance xlf, internal node m) plus 50 fF of estimated wiring to the
* ring's vfine, through the 0 V ammeter vmo (pump current, positive into the filter).
* Start: .ic on vctl and xlf.m (1.2 V; vic), as the lane holds them.
* Six transients of the same circuit, the stimulus chosen by p1 / p2 / p5 / pe / vic:
*   1 (p1=1, 13 ns, step <= 2 ps): 100 ps up pulse at 1 ns, 100 ps dn at 3 ns, both 100 ps at
*     5 ns, ten 100 ps up pulses every 200 ps (5 GHz update rate) from 7 ns, ten dn from 10 ns.
*   2 (p2=1, 200 ns, step <= 20 ps): pd_en falls at 2 ns, hold with no pulse 30 to 130 ns,
*     tup 6.4 ns from 135 ns, tdn 6.4 ns from 160 ns, pd_en rises at 185 ns.
*   3, 4 (pe=0, 8 ns, step <= 20 ps): hold from the start, pd_en rises at 2 ns, with vctl
*     starting at 1.65 V and at 0.75 V (the inner output o is charged from vdd to vctl).
*   5, 6 (p5=1, pe=0, 560 ns, step <= 0.5 ns): preset rises at 1 ns and falls at 500 ns with
*     pd_en low throughout, vctl (and xlf.m) starting at 0.7 V and at 1.7 V.
* Static figures come from the same instance: eight DC sweeps (states none, up, dn, both with
* pd_en = 1; none, trim up, trim down with pd_en = 0; preset = 1 with pd_en = 0), the XORs' b
* inputs set through su / sd, pd_en through pe, tup / tdn through tu / td, preset through pr
* (the first values of their PWL sources), vctl held by vh through rhold = 1 ohm and swept
* 0.7 to 1.7 V in 0.1 V steps; one more sweep of 20 mV around vdd with preset = 1; and three
* operating points with preset and pd_en both high (up, dn, none), vctl held by the switch
* alone (rhold 1e12 ohm).
* Figures (currents positive into the loop filter):
*   icp_up_ua / icp_dn_ua          up and dn current against the none state at vctl = 1.2 V
*   mismatch_pct                   worst |Iup - Idn| / mean over vctl = 0.8 to 1.6 V
*   compl_up_pct / compl_dn_pct    worst change of Iup / Idn over 0.7 to 1.7 V, against 1.2 V
*   i_none_ua, i_both_ua           net current at 1.2 V with up = dn = 0 and up = dn = 1
*   i_off_max_ua                   worst |net| of both equal states over 0.7 to 1.7 V
*   leak_trim_na_max               worst |current| with pd_en = 0, no trim, over 0.7 to 1.7 V
*   drift_hold_mv_100ns            vctl drift with pd_en = 0 over 100 ns (transient 2, 30 to
*                                  130 ns, after the pd_en edge has settled)
*   i_hold_na                      mean pump current over that hold (transient 2)
*   q_up_fc, q_dn_fc, q_both_fc    charge of the single 100 ps pulses (ideal 20 fC, 0 fC)
*   q_up_err_pct, q_dn_err_pct     their error against Icp x 100 ps from the static figures
*   dly_up_ps, dly_dn_ps           charge-centroid delay, input pulse centre (b at the XOR)
*                                  to output charge centre; dly_mismatch_ps their difference
*   q_uptrain_fc, q_dntrain_fc, train_mismatch_pct   the ten-pulse trains at 5 GHz
*   up_swing_mv, up_high_v         swing and high level (below vcc) of up_p at the pump's pin
*   itrim_up_ua_dc, itrim_dn_ua_dc static trim currents at 1.2 V (tup / tdn held high)
*   trim_compl_pct                 worst change of either over 0.7 to 1.7 V, against 1.2 V
*   itrim_up_ua, itrim_dn_ua       mean trim current over the 6.4 ns pulse
*   dv_trim_up_mv, dv_trim_dn_mv   vctl step left by one trim pulse
*   dv_pd_off_mv, dv_pd_on_mv      vctl step across the pd_en edges (1-2 ns to 28-30 ns;
*                                  178-180 ns to 193-195 ns, which holds 8 ns of the none
*                                  state's offset current)
*   dv_pd_on_hi_mv, dv_pd_on_lo_mv  vctl step across pd_en rising at 1.65 V / 0.75 V
*                                  (transients 3, 4: 1-1.9 ns to 6-7 ns)
*   vgc_kick_mv                    worst excursion of XPCAS's gate rail vgc over transient 2
*   cp_icc_ma, cp_idd_ma           harx_cp's supply currents, pd_en = 1 (static, none)
*   cp_icc_ma_trim, cp_idd_ma_trim the same with pd_en = 0
*   vce_max_g2_v, vce_max_g2v_v    worst Vce over transients 1 and 2, npn13G2 and npn13G2v
*                                  devices of xcp (BVCEO 1.4 / 2.2 V)
*   lv_node_max_v                  highest voltage on any node of xcp's thin-oxide MOS
*                                  (transients 1 and 2)
* Preset figures (preset = 1 holds vctl at vdd through xcp's switch XPRS):
*   ron_vdd_ohm                    the switch's resistance at vctl = vdd (dV/dI over +-10 mV)
*   ron_07_ohm, ron_17_ohm         (vctl - vdd) / I at vctl = 0.7 V and 1.7 V
*   leak_pre_07_na, leak_pre_17_na current into the filter at vctl = 0.7 / 1.7 V with preset = 0
*                                  and pd_en = 0 (the switch and the pump's hold path together)
*   vctl_both_up_mv, _dn_mv, _none_mv  vctl - vdd with preset = 1 and pd_en = 1, up / dn / none
*   i_both_up_ua, i_both_dn_ua     the pump current that the switch takes then (xcp's vdd current
*                                  against the none state; positive into the switch from vctl)
*   t_pre_lo_ns, t_pre_hi_ns       time from preset's 50 % point (1.05 ns, source) to vctl's last
*                                  entry into vdd +- 5 mV, from 0.7 V / 1.7 V (transients 5, 6)
*   vctl_pre_err_mv                vctl - vdd at 490-500 ns (transient 5)
*   dv_pre_off_mv, dv_pre_off_hi_mv  vctl step across preset falling (490-500 ns to 520-540 ns)
*   idd_pre_lo_ma, idd_pre_hi_ma   peak vdd current of xcp while the switch settles vctl
*                                  (most positive from 0.7 V, most negative from 1.7 V)
.param p1=1 p2=0 p5=0 su=0 sd=0 pe=1 pr=0 tu=0 td=0 rh=1 vic=1.2
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* ------------------------------------------------------------------ the pump and its drivers
xb vbn vcc vdd 0 harx_bias
vmcc vcc vccp 0
vmdd vdd vddp 0
* the two XORs of the phase detector: a held at 0 (a_p low), b driven, y = b
vua uas_p vcc -0.3
vuan uas_n vcc 0
rua uas_p ua_p 600
ruan uas_n ua_n 600
rub ubs_p ub_p 600
rubn ubs_n ub_n 600
xxu ua_p ua_n ub_p ub_n up_p up_n vbn vcc 0 harx_cml_xor
vda das_p vcc -0.3
vdan das_n vcc 0
rda das_p da_p 600
rdan das_n da_n 600
rdb dbs_p db_p 600
rdbn dbs_n db_n 600
xxd da_p da_n db_p db_n dn_p dn_n vbn vcc 0 harx_cml_xor
* estimated wire load from the XORs to the pump
Cwup up_p 0 10f
Cwun up_n 0 10f
Cwdp dn_p 0 10f
Cwdn dn_n 0 10f
* b inputs: up 100 ps at 1 ns, both at 5 ns, ten 100 ps every 200 ps from 7 ns;
*           dn 100 ps at 3 ns, both at 5 ns, ten from 10 ns (transient 1 only, p1)
vubp ubs_p vcc pwl(
+ 0 {0.3*su-0.3} 983.35p -0.3 1016.65p {0.3*p1-0.3} 1083.35p {0.3*p1-0.3} 1116.65p -0.3 4983.35p -0.3
+ 5016.65p {0.3*p1-0.3} 5083.35p {0.3*p1-0.3} 5116.65p -0.3 6983.35p -0.3 7016.65p {0.3*p1-0.3}
+ 7083.35p {0.3*p1-0.3} 7116.65p -0.3 7183.35p -0.3 7216.65p {0.3*p1-0.3} 7283.35p {0.3*p1-0.3}
+ 7316.65p -0.3 7383.35p -0.3 7416.65p {0.3*p1-0.3} 7483.35p {0.3*p1-0.3} 7516.65p -0.3
+ 7583.35p -0.3 7616.65p {0.3*p1-0.3} 7683.35p {0.3*p1-0.3} 7716.65p -0.3 7783.35p -0.3
+ 7816.65p {0.3*p1-0.3} 7883.35p {0.3*p1-0.3} 7916.65p -0.3 7983.35p -0.3 8016.65p {0.3*p1-0.3}
+ 8083.35p {0.3*p1-0.3} 8116.65p -0.3 8183.35p -0.3 8216.65p {0.3*p1-0.3} 8283.35p {0.3*p1-0.3}
+ 8316.65p -0.3 8383.35p -0.3 8416.65p {0.3*p1-0.3} 8483.35p {0.3*p1-0.3} 8516.65p -0.3
+ 8583.35p -0.3 8616.65p {0.3*p1-0.3} 8683.35p {0.3*p1-0.3} 8716.65p -0.3 8783.35p -0.3
+ 8816.65p {0.3*p1-0.3} 8883.35p {0.3*p1-0.3} 8916.65p -0.3)
vubn ubs_n vcc pwl(
+ 0 {-0.3*su} 983.35p 0 1016.65p {-0.3*p1} 1083.35p {-0.3*p1} 1116.65p 0 4983.35p 0 5016.65p {-0.3*p1}
+ 5083.35p {-0.3*p1} 5116.65p 0 6983.35p 0 7016.65p {-0.3*p1} 7083.35p {-0.3*p1} 7116.65p 0
+ 7183.35p 0 7216.65p {-0.3*p1} 7283.35p {-0.3*p1} 7316.65p 0 7383.35p 0 7416.65p {-0.3*p1}
+ 7483.35p {-0.3*p1} 7516.65p 0 7583.35p 0 7616.65p {-0.3*p1} 7683.35p {-0.3*p1} 7716.65p 0
+ 7783.35p 0 7816.65p {-0.3*p1} 7883.35p {-0.3*p1} 7916.65p 0 7983.35p 0 8016.65p {-0.3*p1}
+ 8083.35p {-0.3*p1} 8116.65p 0 8183.35p 0 8216.65p {-0.3*p1} 8283.35p {-0.3*p1} 8316.65p 0
+ 8383.35p 0 8416.65p {-0.3*p1} 8483.35p {-0.3*p1} 8516.65p 0 8583.35p 0 8616.65p {-0.3*p1}
+ 8683.35p {-0.3*p1} 8716.65p 0 8783.35p 0 8816.65p {-0.3*p1} 8883.35p {-0.3*p1} 8916.65p 0)
vdbp dbs_p vcc pwl(
+ 0 {0.3*sd-0.3} 2983.35p -0.3 3016.65p {0.3*p1-0.3} 3083.35p {0.3*p1-0.3} 3116.65p -0.3 4983.35p -0.3
+ 5016.65p {0.3*p1-0.3} 5083.35p {0.3*p1-0.3} 5116.65p -0.3 9983.35p -0.3
+ 10016.65p {0.3*p1-0.3} 10083.35p {0.3*p1-0.3} 10116.65p -0.3 10183.35p -0.3
+ 10216.65p {0.3*p1-0.3} 10283.35p {0.3*p1-0.3} 10316.65p -0.3 10383.35p -0.3
+ 10416.65p {0.3*p1-0.3} 10483.35p {0.3*p1-0.3} 10516.65p -0.3 10583.35p -0.3
+ 10616.65p {0.3*p1-0.3} 10683.35p {0.3*p1-0.3} 10716.65p -0.3 10783.35p -0.3
+ 10816.65p {0.3*p1-0.3} 10883.35p {0.3*p1-0.3} 10916.65p -0.3 10983.35p -0.3
+ 11016.65p {0.3*p1-0.3} 11083.35p {0.3*p1-0.3} 11116.65p -0.3 11183.35p -0.3
+ 11216.65p {0.3*p1-0.3} 11283.35p {0.3*p1-0.3} 11316.65p -0.3 11383.35p -0.3
+ 11416.65p {0.3*p1-0.3} 11483.35p {0.3*p1-0.3} 11516.65p -0.3 11583.35p -0.3
+ 11616.65p {0.3*p1-0.3} 11683.35p {0.3*p1-0.3} 11716.65p -0.3 11783.35p -0.3
+ 11816.65p {0.3*p1-0.3} 11883.35p {0.3*p1-0.3} 11916.65p -0.3)
vdbn dbs_n vcc pwl(
+ 0 {-0.3*sd} 2983.35p 0 3016.65p {-0.3*p1} 3083.35p {-0.3*p1} 3116.65p 0 4983.35p 0 5016.65p {-0.3*p1}
+ 5083.35p {-0.3*p1} 5116.65p 0 9983.35p 0 10016.65p {-0.3*p1} 10083.35p {-0.3*p1} 10116.65p 0
+ 10183.35p 0 10216.65p {-0.3*p1} 10283.35p {-0.3*p1} 10316.65p 0 10383.35p 0
+ 10416.65p {-0.3*p1} 10483.35p {-0.3*p1} 10516.65p 0 10583.35p 0 10616.65p {-0.3*p1}
+ 10683.35p {-0.3*p1} 10716.65p 0 10783.35p 0 10816.65p {-0.3*p1} 10883.35p {-0.3*p1}
+ 10916.65p 0 10983.35p 0 11016.65p {-0.3*p1} 11083.35p {-0.3*p1} 11116.65p 0 11183.35p 0
+ 11216.65p {-0.3*p1} 11283.35p {-0.3*p1} 11316.65p 0 11383.35p 0 11416.65p {-0.3*p1}
+ 11483.35p {-0.3*p1} 11516.65p 0 11583.35p 0 11616.65p {-0.3*p1} 11683.35p {-0.3*p1}
+ 11716.65p 0 11783.35p 0 11816.65p {-0.3*p1} 11883.35p {-0.3*p1} 11916.65p 0)

* sequencer's CMOS controls (transient 2 only, p2), through 1 kohm
vtu tus 0 pwl(0 {1.2*tu} 135n 0 135.1n {1.2*p2} 141.4n {1.2*p2} 141.5n 0)
vtd tds 0 pwl(0 {1.2*td} 160n 0 160.1n {1.2*p2} 166.4n {1.2*p2} 166.5n 0)
vpe pes 0 pwl(0 {1.2*pe} 2n {1.2*pe} 2.1n {1.2*p1} 185n {1.2*p1} 185.1n {1.2*(p1+p2)})
* preset: rises at 1 ns and falls at 500 ns (transients 5, 6 only, p5)
vpr prs 0 pwl(0 {1.2*pr} 1n {1.2*pr} 1.1n {1.2*p5} 500n {1.2*p5} 500.1n 0)
rtu tus tup 1k
rtd tds tdn 1k
rpe pes pd_en 1k
rpr prs preset 1k
* the preset's target: the ring's reference (harx_ring_ref, inside harx_ring in the slice) on its
* own vcc ammeter, its 20 fF of wire (harx_cdr) and the ammeter vmr into the pump's vref pin
vmrc vcc vccref 0
xref vref vbn vccref 0 harx_ring_ref
Cwvr vref 0 20f
vmr vref vrefc 0
xcp up_p up_n dn_p dn_n tup tdn pd_en preset vo vrefc vbn vccp vddp 0 harx_cp
vmo vo vctl 0
xlf vctl 0 harx_loop_filter
* estimated wire load to the ring's vfine
Cwvf vctl 0 50f
.ic v(vctl)={vic} v(xlf.m)={vic}
* static figures: vctl held by vh through rhold (1 ohm) and swept; for the transients rhold
* becomes 1e12 ohm (a leak of 1 pA at most) and the .ic above sets the start
rhold vctl vhs {rh}
vh vhs 0 1.2
.option reltol=1e-4
.control
* ---- static: currents over vctl (0.7 to 1.7 V in 0.1 V steps; index 5 is 1.2 V); each sweep
* is kept in a list in nA (six digits), each entry in parentheses (compose reads a bare
* negative entry as a subtraction)
alterparam su=0
alterparam sd=0
alterparam pe=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set snone = ( )
while k < 11
let x = iv[k]*1000
set snone = ( $snone ($&x) )
let k = k + 1
end
let icc = i(vmcc)*1e3
let idd = i(vmdd)*1e3
let c5 = icc[5]
let d5 = idd[5]
set icc_pd = $&c5
set idd_pd = $&d5
alterparam su=1
alterparam sd=0
alterparam pe=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set sup = ( )
while k < 11
let x = iv[k]*1000
set sup = ( $sup ($&x) )
let k = k + 1
end
alterparam su=0
alterparam sd=1
alterparam pe=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set sdn = ( )
while k < 11
let x = iv[k]*1000
set sdn = ( $sdn ($&x) )
let k = k + 1
end
alterparam su=1
alterparam sd=1
alterparam pe=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set sboth = ( )
while k < 11
let x = iv[k]*1000
set sboth = ( $sboth ($&x) )
let k = k + 1
end
alterparam su=0
alterparam sd=0
alterparam pe=0
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set strim = ( )
while k < 11
let x = iv[k]*1000
set strim = ( $strim ($&x) )
let k = k + 1
end
let icc = i(vmcc)*1e3
let idd = i(vmdd)*1e3
let c5 = icc[5]
let d5 = idd[5]
set icc_tr = $&c5
set idd_tr = $&d5
alterparam su=0
alterparam sd=0
alterparam pe=0
alterparam tu=1
alterparam td=0
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set stup = ( )
while k < 11
let x = iv[k]*1000
set stup = ( $stup ($&x) )
let k = k + 1
end
alterparam su=0
alterparam sd=0
alterparam pe=0
alterparam tu=0
alterparam td=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set stdn = ( )
while k < 11
let x = iv[k]*1000
set stdn = ( $stdn ($&x) )
let k = k + 1
end
alterparam tu=0
alterparam td=0
* ---- static, preset = 1 (pd_en = 0): the switch's current over vctl, then 20 mV around vref
* (vref's own level, vr0, from an operating point with the preset off)
alterparam pr=0
reset
op
let vr0 = v(vref)
set vrefv = $&vr0
alterparam pr=1
reset
dc vh 0.7 1.7 0.1
let iv = i(vmo)*1e6
let k = 0
set spre = ( )
while k < 11
let x = iv[k]*1000
set spre = ( $spre ($&x) )
let k = k + 1
end
let vlo = $vrefv - 0.01
let vhi = $vrefv + 0.01
set vlos = $&vlo
set vhis = $&vhi
reset
dc vh $vlos $vhis 0.005
let iv = i(vmo)
let vv = v(vctl)
let nl = length(iv) - 1
let ron_vref_ohm = -(vv[nl] - vv[0])/(iv[nl] - iv[0])
compose ipre values $spre
let ipre = ipre/1000
let ron_07_ohm = -(0.7 - $vrefv)/(ipre[0]*1e-6)
let ron_17_ohm = -(1.7 - $vrefv)/(ipre[10]*1e-6)
let vref_v = $vrefv
echo "vref_v = $&vref_v"
echo "ron_vref_ohm = $&ron_vref_ohm"
echo "ron_07_ohm = $&ron_07_ohm"
echo "ron_17_ohm = $&ron_17_ohm"
* ---- preset and pd_en both high, vctl held by the switch alone (rhold 1e12 ohm): the pump's
* current flows through the switch into vref (inside xcp, so vmo does not see it: the switch's
* current is vmr's, against the none state) and vctl moves off vref's own level by it
alterparam pe=1
alterparam rh=1e12
alterparam su=1
alterparam sd=0
reset
op
let vbu = (v(vctl) - $vrefv)*1e3
let ibu = i(vmr)*1e6
set vbus = $&vbu
set ibus = $&ibu
alterparam su=0
alterparam sd=1
reset
op
let vbd = (v(vctl) - $vrefv)*1e3
let ibd = i(vmr)*1e6
set vbds = $&vbd
set ibds = $&ibd
alterparam su=0
alterparam sd=0
reset
op
let vbn0 = (v(vctl) - $vrefv)*1e3
let ibn0 = i(vmr)*1e6
set vbns = $&vbn0
set ibns = $&ibn0
let vctl_both_up_mv = $vbus
let i_both_up_ua = $ibns - $ibus
let vctl_both_dn_mv = $vbds
let i_both_dn_ua = $ibns - $ibds
let vctl_both_none_mv = $vbns
echo "vctl_both_up_mv = $&vctl_both_up_mv"
echo "i_both_up_ua = $&i_both_up_ua"
echo "vctl_both_dn_mv = $&vctl_both_dn_mv"
echo "i_both_dn_ua = $&i_both_dn_ua"
echo "vctl_both_none_mv = $&vctl_both_none_mv"
alterparam pr=0
alterparam rh=1
compose inone values $snone
let inone = inone/1000
compose iupst values $sup
let iupst = iupst/1000
compose idnst values $sdn
let idnst = idnst/1000
compose iboth values $sboth
let iboth = iboth/1000
compose itrim values $strim
let itrim = itrim/1000
compose itu values $stup
let itu = itu/1000
compose itd values $stdn
let itd = -itd/1000
let itrim_up_ua_dc = itu[5]
let itrim_dn_ua_dc = itd[5]
let tcu = abs(itu/itu[5] - 1)*100
let tcd = abs(itd/itd[5] - 1)*100
let trim_compl_pct = max(vecmax(tcu), vecmax(tcd))
let iup = iupst - inone
let idn = inone - idnst
let icp_up_ua = iup[5]
let icp_dn_ua = idn[5]
let mmv = abs(iup - idn)/((iup + idn)/2)*100
let mmc = mmv[1,9]
let mismatch_pct = vecmax(mmc)
let cu = abs(iup/iup[5] - 1)*100
let cd = abs(idn/idn[5] - 1)*100
let compl_up_pct = vecmax(cu)
let compl_dn_pct = vecmax(cd)
let i_none_ua = inone[5]
let i_both_ua = iboth[5]
let offa = vecmax(abs(inone))
let offb = vecmax(abs(iboth))
let i_off_max_ua = max(offa, offb)
let leak_trim_na_max = vecmax(abs(itrim))*1e3
let leak_pre_07_na = itrim[0]*1e3
let leak_pre_17_na = itrim[10]*1e3
let cp_icc_ma = $icc_pd
let cp_idd_ma = $idd_pd
let cp_icc_ma_trim = $icc_tr
let cp_idd_ma_trim = $idd_tr
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "compl_up_pct = $&compl_up_pct"
echo "compl_dn_pct = $&compl_dn_pct"
echo "i_none_ua = $&i_none_ua"
echo "i_both_ua = $&i_both_ua"
echo "i_off_max_ua = $&i_off_max_ua"
echo "leak_trim_na_max = $&leak_trim_na_max"
echo "leak_pre_07_na = $&leak_pre_07_na"
echo "leak_pre_17_na = $&leak_pre_17_na"
echo "cp_icc_ma = $&cp_icc_ma"
echo "cp_idd_ma = $&cp_idd_ma"
echo "cp_icc_ma_trim = $&cp_icc_ma_trim"
echo "cp_idd_ma_trim = $&cp_idd_ma_trim"
echo "itrim_up_ua_dc = $&itrim_up_ua_dc"
echo "itrim_dn_ua_dc = $&itrim_dn_ua_dc"
echo "trim_compl_pct = $&trim_compl_pct"
set icpu = $&icp_up_ua
set icpd = $&icp_dn_ua
* ---- transient 1: phase-detector pulses
alterparam su=0
alterparam sd=0
alterparam pe=1
alterparam rh=1e12
reset
tran 1p 13n 0 2p
let io = i(vmo)
let tio = time*io
meas tran ib0 avg io from=0.5n to=0.9n
meas tran qa integ io from=0.9n to=2.9n
meas tran ta integ tio from=0.9n to=2.9n
meas tran qb integ io from=2.9n to=4.9n
meas tran tb integ tio from=2.9n to=4.9n
meas tran qc integ io from=4.9n to=6.9n
meas tran qtu integ io from=6.9n to=9.9n
meas tran qtd integ io from=9.9n to=12.9n
let q_up_fc = (qa - ib0*2n)*1e15
let q_dn_fc = (qb - ib0*2n)*1e15
let q_both_fc = (qc - ib0*2n)*1e15
let q_up_err_pct = (q_up_fc/($icpu*0.1) - 1)*100
let q_dn_err_pct = (-q_dn_fc/($icpd*0.1) - 1)*100
* centroid: (int t i - ib0 int t) / (int i - ib0 T), minus the input pulse centre
let dly_up_ps = ((ta - ib0*(2.9n*2.9n-0.9n*0.9n)/2)/(qa - ib0*2n) - 1.05n)*1e12
let dly_dn_ps = ((tb - ib0*(4.9n*4.9n-2.9n*2.9n)/2)/(qb - ib0*2n) - 3.05n)*1e12
let dly_mismatch_ps = dly_up_ps - dly_dn_ps
let q_uptrain_fc = (qtu - ib0*3n)*1e15
let q_dntrain_fc = (qtd - ib0*3n)*1e15
let train_mismatch_pct = (q_uptrain_fc + q_dntrain_fc)/(q_uptrain_fc - q_dntrain_fc)*2*100
let upv = v(up_p) - v(vcc)
let up_swing_mv = (vecmax(upv) - vecmin(upv))*1e3
let up_high_v = vecmax(upv)
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_both_fc = $&q_both_fc"
echo "q_up_err_pct = $&q_up_err_pct"
echo "q_dn_err_pct = $&q_dn_err_pct"
echo "dly_up_ps = $&dly_up_ps"
echo "dly_dn_ps = $&dly_dn_ps"
echo "dly_mismatch_ps = $&dly_mismatch_ps"
echo "q_uptrain_fc = $&q_uptrain_fc"
echo "q_dntrain_fc = $&q_dntrain_fc"
echo "train_mismatch_pct = $&train_mismatch_pct"
echo "up_swing_mv = $&up_swing_mv"
echo "up_high_v = $&up_high_v"
* worst Vce and thin-oxide node voltage, transient 1
let g2 = v(vccp) - v(xcp.ulp)
let g2 = max(g2, v(vccp) - v(xcp.uln))
let g2 = max(g2, v(vccp) - v(xcp.dlp))
let g2 = max(g2, v(vccp) - v(xcp.dln))
let g2 = max(g2, v(xcp.f) - v(xcp.eu))
let g2 = max(g2, v(xcp.fd) - v(xcp.eu))
let g2 = max(g2, v(xcp.f) - v(xcp.ed))
let g2 = max(g2, v(xcp.fd) - v(xcp.ed))
let gv = v(xcp.ulp) - v(xcp.ef1)
let gv = max(gv, v(xcp.uln) - v(xcp.ef2))
let gv = max(gv, v(xcp.dlp) - v(xcp.ef3))
let gv = max(gv, v(xcp.dln) - v(xcp.ef4))
let gv = max(gv, v(xcp.eu) - v(xcp.etu))
let gv = max(gv, v(xcp.ed) - v(xcp.etd))
let gv = max(gv, v(vccp) - v(xcp.fd))
let gv = max(gv, v(xcp.fd) - v(xcp.etb))
let gv = max(gv, v(xcp.pfd) - v(xcp.etr))
let gv = max(gv, v(xcp.o) - v(xcp.ets))
let gv = max(gv, v(xcp.ptd) - v(xcp.ett))
let lv = max(v(xcp.pdb), v(xcp.tun))
let lv = max(lv, v(xcp.na1))
let lv = max(lv, v(xcp.tug))
let lv = max(lv, v(xcp.tdnn))
let lv = max(lv, v(xcp.na2))
let lv = max(lv, v(xcp.tdg))
let lv = max(lv, v(xcp.ntd))
let lv = max(lv, v(xcp.ntds))
let lv = max(lv, v(xcp.ntc))
let lv = max(lv, v(xcp.ntss))
let lv = max(lv, v(xcp.dl1))
let lv = max(lv, v(xcp.pdd))
let lv = max(lv, v(xcp.ab))
let lv = max(lv, v(xcp.a))
let lv = max(lv, v(xcp.nd1))
let lv = max(lv, v(xcp.nr1))
let lv = max(lv, v(xcp.b))
let lv = max(lv, v(xcp.bb))
let lv = max(lv, v(vddp))
let lv = max(lv, v(pd_en))
let lv = max(lv, v(tup))
let lv = max(lv, v(tdn))
let lv = max(lv, v(xcp.prb))
let lv = max(lv, v(preset))
let g2m = vecmax(g2)
let gvm = vecmax(gv)
let lvm = vecmax(lv)
set g2a = $&g2m
set gva = $&gvm
set lva = $&lvm
* ---- transient 2: hold, trim pulses and pd_en edges
alterparam p1=0
alterparam p2=1
reset
tran 10p 200n 0 20p
let io = i(vmo)
meas tran va avg v(vctl) from=1n to=2n
meas tran vb avg v(vctl) from=28n to=30n
meas tran vh1 avg v(vctl) from=30n to=32n
meas tran vh2 avg v(vctl) from=128n to=130n
meas tran vt2 avg v(vctl) from=153n to=155n
meas tran vt3 avg v(vctl) from=178n to=180n
meas tran vt4 avg v(vctl) from=193n to=195n
meas tran qhold integ io from=30n to=130n
meas tran qtru integ io from=134.5n to=143n
meas tran qtrd integ io from=159.5n to=168n
let vgcv = v(xcp.vgc)
meas tran vgc0 avg vgcv from=1n to=2n
let vgc_kick_mv = vecmax(abs(vgcv - vgc0))*1e3
let drift_hold_mv_100ns = (vh2 - vh1)/98*100*1e3
let i_hold_na = qhold/100n*1e9
let itrim_up_ua = qtru/6.4n*1e6
let itrim_dn_ua = -qtrd/6.4n*1e6
let dv_trim_up_mv = (vt2 - vh2)*1e3
let dv_trim_dn_mv = (vt3 - vt2)*1e3
let dv_pd_off_mv = (vb - va)*1e3
let dv_pd_on_mv = (vt4 - vt3)*1e3
echo "drift_hold_mv_100ns = $&drift_hold_mv_100ns"
echo "i_hold_na = $&i_hold_na"
echo "itrim_up_ua = $&itrim_up_ua"
echo "itrim_dn_ua = $&itrim_dn_ua"
echo "dv_trim_up_mv = $&dv_trim_up_mv"
echo "dv_trim_dn_mv = $&dv_trim_dn_mv"
echo "dv_pd_off_mv = $&dv_pd_off_mv"
echo "dv_pd_on_mv = $&dv_pd_on_mv"
echo "vgc_kick_mv = $&vgc_kick_mv"
* worst Vce and thin-oxide node voltage, transient 2, and over both
let g2 = v(vccp) - v(xcp.ulp)
let g2 = max(g2, v(vccp) - v(xcp.uln))
let g2 = max(g2, v(vccp) - v(xcp.dlp))
let g2 = max(g2, v(vccp) - v(xcp.dln))
let g2 = max(g2, v(xcp.f) - v(xcp.eu))
let g2 = max(g2, v(xcp.fd) - v(xcp.eu))
let g2 = max(g2, v(xcp.f) - v(xcp.ed))
let g2 = max(g2, v(xcp.fd) - v(xcp.ed))
let gv = v(xcp.ulp) - v(xcp.ef1)
let gv = max(gv, v(xcp.uln) - v(xcp.ef2))
let gv = max(gv, v(xcp.dlp) - v(xcp.ef3))
let gv = max(gv, v(xcp.dln) - v(xcp.ef4))
let gv = max(gv, v(xcp.eu) - v(xcp.etu))
let gv = max(gv, v(xcp.ed) - v(xcp.etd))
let gv = max(gv, v(vccp) - v(xcp.fd))
let gv = max(gv, v(xcp.fd) - v(xcp.etb))
let gv = max(gv, v(xcp.pfd) - v(xcp.etr))
let gv = max(gv, v(xcp.o) - v(xcp.ets))
let gv = max(gv, v(xcp.ptd) - v(xcp.ett))
let lv = max(v(xcp.pdb), v(xcp.tun))
let lv = max(lv, v(xcp.na1))
let lv = max(lv, v(xcp.tug))
let lv = max(lv, v(xcp.tdnn))
let lv = max(lv, v(xcp.na2))
let lv = max(lv, v(xcp.tdg))
let lv = max(lv, v(xcp.ntd))
let lv = max(lv, v(xcp.ntds))
let lv = max(lv, v(xcp.ntc))
let lv = max(lv, v(xcp.ntss))
let lv = max(lv, v(xcp.dl1))
let lv = max(lv, v(xcp.pdd))
let lv = max(lv, v(xcp.ab))
let lv = max(lv, v(xcp.a))
let lv = max(lv, v(xcp.nd1))
let lv = max(lv, v(xcp.nr1))
let lv = max(lv, v(xcp.b))
let lv = max(lv, v(xcp.bb))
let lv = max(lv, v(vddp))
let lv = max(lv, v(pd_en))
let lv = max(lv, v(tup))
let lv = max(lv, v(tdn))
let lv = max(lv, v(xcp.prb))
let lv = max(lv, v(preset))
let vce_max_g2_v = max(vecmax(g2), $g2a)
let vce_max_g2v_v = max(vecmax(gv), $gva)
let lv_node_max_v = max(vecmax(lv), $lva)
echo "vce_max_g2_v = $&vce_max_g2_v"
echo "vce_max_g2v_v = $&vce_max_g2v_v"
echo "lv_node_max_v = $&lv_node_max_v"
* ---- transients 3 and 4: pd_en rises at 2 ns after a hold, vctl at 1.65 V and at 0.75 V
alterparam p2=0
alterparam p1=1
alterparam pe=0
alterparam vic=1.65
reset
tran 10p 8n 0 20p
meas tran vpa avg v(vctl) from=1n to=1.9n
meas tran vpb avg v(vctl) from=6n to=7n
let dv_pd_on_hi_mv = (vpb - vpa)*1e3
echo "dv_pd_on_hi_mv = $&dv_pd_on_hi_mv"
alterparam vic=0.75
reset
tran 10p 8n 0 20p
meas tran vpc avg v(vctl) from=1n to=1.9n
meas tran vpd avg v(vctl) from=6n to=7n
let dv_pd_on_lo_mv = (vpd - vpc)*1e3
echo "dv_pd_on_lo_mv = $&dv_pd_on_lo_mv"
* ---- transients 5 and 6: preset high from 1 to 500 ns with pd_en = 0, vctl from 0.7 / 1.7 V
alterparam p1=0
alterparam p2=0
alterparam p5=1
alterparam pe=0
alterparam vic=0.7
reset
tran 0.1n 560n 0 0.5n
let dvs = abs(v(vctl) - v(vref))
let ipr = i(vmr)
meas tran tslo when dvs=5m fall=last from=1n to=495n
meas tran iddlo max ipr from=1n to=495n
meas tran vdd5 avg v(vref) from=490n to=500n
meas tran vrmin min v(vref) from=1n to=495n
meas tran vpr1 avg v(vctl) from=490n to=500n
meas tran vpr2 avg v(vctl) from=520n to=540n
let t_pre_lo_ns = (tslo - 1.05n)*1e9
let vctl_pre_err_mv = (vpr1 - vdd5)*1e3
let dv_pre_off_mv = (vpr2 - vpr1)*1e3
let ipre_lo_ma = iddlo*1e3
let vref_sag_lo_mv = ($vrefv - vrmin)*1e3
echo "t_pre_lo_ns = $&t_pre_lo_ns"
echo "ipre_lo_ma = $&ipre_lo_ma"
echo "vref_sag_lo_mv = $&vref_sag_lo_mv"
echo "vctl_pre_err_mv = $&vctl_pre_err_mv"
echo "dv_pre_off_mv = $&dv_pre_off_mv"
alterparam vic=1.7
reset
tran 0.1n 560n 0 0.5n
let dvs = abs(v(vctl) - v(vref))
let ipr = i(vmr)
meas tran tshi when dvs=5m fall=last from=1n to=495n
meas tran iddhi min ipr from=1n to=495n
meas tran vrmax max v(vref) from=1n to=495n
meas tran vpr3 avg v(vctl) from=490n to=500n
meas tran vpr4 avg v(vctl) from=520n to=540n
let t_pre_hi_ns = (tshi - 1.05n)*1e9
let dv_pre_off_hi_mv = (vpr4 - vpr3)*1e3
let ipre_hi_ma = iddhi*1e3
let vref_rise_hi_mv = (vrmax - $vrefv)*1e3
echo "t_pre_hi_ns = $&t_pre_hi_ns"
echo "ipre_hi_ma = $&ipre_hi_ma"
echo "vref_rise_hi_mv = $&vref_rise_hi_mv"
echo "dv_pre_off_hi_mv = $&dv_pre_off_hi_mv"
.endc
.end
