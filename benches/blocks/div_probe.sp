* div_probe: the lane's CMOS clock chain alone: harx_cml2cmos on the 1.25 GHz CML clock, then
* three harx_cmos_div2 (ck2 625 MHz, ck4 312.5 MHz, fdiv 156.25 MHz), with the lane's loads
*
* Source: 1.25 GHz clock at L1 levels (vcc, vcc - 0.3 V), linear 50 ps 0-100% edges (30 ps
* 20-80%), through 600 ohm a side (a CML stage's rppd load, the CML divider's i output); in_p
* rises at 1 ns + k * 800 ps (edge midpoints).
* Loads as in the lane: ckc 20 fF of wire (Cwk7 of harx_rx_front); ck2 and ck4 the clock pins of
* eight 1:4 stages (eight harx_demux14_input bench loads: d, ck2, ck4 and rst_n as harx_demux14
* presents them; their d from an sg13g2_inv_2 on a 1010 pattern at 1.25 Gb/s), the next divider and 30 fF
* of estimated wire each; fdiv 10 fF (the logic's clock pin and wire).
* Reset: div_rst_n (rst_n here) low from the start, released at 2 ns by an sg13g2_inv_2 (the
* sequencer's CMOS driver, on vddr) through 1 kohm; it reaches the three dividers and the eight
* stages' RESET_B pins, as in the lane.
* Every part on a supply source of its own: vcck/vddc the converter, vdd2, vdd4, vdd8 the three
* dividers, vdd the loads and the pattern driver, vddr the reset driver.
* Figures (window 10 .. 29.2 ns: three fdiv periods):
*   c2c_rise_ps, c2c_fall_ps   in_p - in_n zero crossing to ckc at vdd/2 (rising, falling)
*   ckc_duty                   ckc's high time over its period (the divider uses rising edges)
*   div2_rise_ps, div2_fall_ps ckc rising to ck2 rising / falling at vdd/2 (lane ck2 load)
*   ck2_duty, ck2_tr_ps        ck2's duty cycle; its 20-80% rise time
*   div4_rise_ps, div4_fall_ps ck2 rising to ck4 rising / falling
*   ck4_duty, fdiv_duty, div8_rise_ps, div8_fall_ps   the same down the chain
*   fdiv_ok                    1 if fdiv's two periods after 10 ns are 6.4 ns each (5 ps)
*   rst_hold_ok                1 if ck2, ck4 and fdiv stay below 20 mV while rst_n is low
*                              (1 .. 2 ns, ckc toggling)
*   rst_first_ps               rst_n crossing vdd/2 to the first ckc rising edge after it that
*                              ck2's first rising edge follows (ckc at vdd/2)
*   start_ok                   1 if ck2's first rise follows that ckc edge by one divider delay
*                              (under 400 ps), ck4's first rise ck2's first rise, and fdiv's
*                              ck4's: the three start on one ckc edge
*   c2c_icc_ua, c2c_idd_ua     the clock converter's currents
*   div2_idd_ua, div4_idd_ua, div8_idd_ua   each divider's vdd current (with its load's
*                              switching: the loads' own cells are on vdd)
* Every measure is checked; a missing one stops the deck with exit code 1.
vcck vcck 0 {vcc}
vddc vddc 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd8 vdd8 0 {vdd}
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
* ---- reset: the sequencer's CMOS driver through 1 kohm, released at 2 ns
vrs rs 0 pwl(0 {vdd} {2n-25p} {vdd} {2n+25p} 0)
xrd rd rs vddr 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- 1.25 GHz CML clock at L1 through 600 ohm a side
vckp ckp_s vcck pulse(-0.3 0 {1n-25p} 50p 50p 350p 800p)
vckn ckn_s vcck pulse(0 -0.3 {1n-25p} 50p 50p 350p 800p)
rckp ckp_s ck_p 600
rckn ckn_s ck_n 600
* ---- the chain
xcc ck_p ck_n ckc vcck vddc 0 harx_cml2cmos
xd2 ckc rst_n ck2 ck2b vdd2 0 harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vdd4 0 harx_cmos_div2
xd8 ck4 rst_n fdiv fdivb vdd8 0 harx_cmos_div2
* ---- loads: eight 1:4 stages' inputs, their d from one CMOS driver (1010 at 1.25 Gb/s)
.include benches/lane/harx_demux14_input.sp
vds ds 0 pulse(0 {vdd} {1.4n-25p} 50p 50p 750p 1600p)
xdl dl ds vdd 0 sg13g2_inv_2
xl0 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl1 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl2 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl3 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl4 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl5 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl6 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
xl7 dl ck2 ck4 rst_n vdd 0 harx_demux14_input
* estimated wire loads: ckc to the first divider (Cwk7 of harx_rx_front); ck2 and ck4 to eight
* 1:4 stages and the next divider; fdiv to the logic
cwk ckc 0 20f
cw2 ck2 0 30f
cw4 ck4 0 30f
cwf fdiv 0 10f
.tran 5p 30n
.control
run
let th = v(vdd)[0]/2
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]
let vi = v(ck_p) - v(ck_n)
set ok = 1
* ---- converter: edge 17 of the window (about 13.8 ns)
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
meas tran a1 when vi=0 rise=1 td=13.5n
meas tran a2 when v(ckc)=th rise=1 td=a1
meas tran a3 when vi=0 fall=1 td=13.5n
meas tran a4 when v(ckc)=th fall=1 td=a3
if (a1 lt 0) or (a2 lt a1) or (a3 lt 0) or (a4 lt a3)
  echo "div_probe: a converter edge is missing"
  quit 1
end
let c2c_rise_ps = (a2 - a1)*1e12
let c2c_fall_ps = (a4 - a3)*1e12
echo "c2c_rise_ps = $&c2c_rise_ps"
echo "c2c_fall_ps = $&c2c_fall_ps"
let ckc_duty = (a4 - a2)/800e-12
if a4 lt a2
  let ckc_duty = 1 + (a4 - a2)/800e-12
end
echo "ckc_duty = $&ckc_duty"
* ---- each divider: input rising edge to output rising and falling; output duty; 20-80% rise
*      (output rising edge after 14 ns, its falling edge after, and the input edges before)
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
let b5 = -1
let b6 = -1
meas tran b1 when v(ck2)=th rise=1 td=14n
meas tran b2 when v(ck2)=th fall=1 td=b1
meas tran b3 when v(ck2)=th rise=1 td=b2
let tw = b1 - 700e-12
meas tran b4 when v(ckc)=th rise=1 td=tw
let tw = b2 - 700e-12
meas tran b5 when v(ckc)=th rise=1 td=tw
let tw = b1 - 300e-12
let b7 = -1
let b8 = -1
meas tran b7 when v(ck2)=lo rise=1 td=tw
meas tran b8 when v(ck2)=hi rise=1 td=tw
if (b1 lt 0) or (b2 lt b1) or (b3 lt b2) or (b4 lt 0) or (b4 gt b1) or (b5 lt 0) or (b5 gt b2) or (b7 lt 0) or (b8 lt b7)
  echo "div_probe: a ck2 edge is missing"
  quit 1
end
let div2_rise_ps = (b1 - b4)*1e12
let div2_fall_ps = (b2 - b5)*1e12
let ck2_duty = (b2 - b1)/(b3 - b1)
let ck2_tr_ps = (b8 - b7)*1e12
echo "div2_rise_ps = $&div2_rise_ps"
echo "div2_fall_ps = $&div2_fall_ps"
echo "ck2_duty = $&ck2_duty"
echo "ck2_tr_ps = $&ck2_tr_ps"
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
meas tran e1 when v(ck4)=th rise=1 td=14n
meas tran e2 when v(ck4)=th fall=1 td=e1
meas tran e3 when v(ck4)=th rise=1 td=e2
let tw = e1 - 1.5e-9
meas tran e4 when v(ck2)=th rise=1 td=tw
let tw = e2 - 1.5e-9
meas tran e5 when v(ck2)=th rise=1 td=tw
if (e1 lt 0) or (e2 lt e1) or (e3 lt e2) or (e4 lt 0) or (e4 gt e1) or (e5 lt 0) or (e5 gt e2)
  echo "div_probe: a ck4 edge is missing"
  quit 1
end
let div4_rise_ps = (e1 - e4)*1e12
let div4_fall_ps = (e2 - e5)*1e12
let ck4_duty = (e2 - e1)/(e3 - e1)
echo "div4_rise_ps = $&div4_rise_ps"
echo "div4_fall_ps = $&div4_fall_ps"
echo "ck4_duty = $&ck4_duty"
let f1 = -1
let f2 = -1
let f3 = -1
let f4 = -1
let f5 = -1
meas tran f1 when v(fdiv)=th rise=1 td=14n
meas tran f2 when v(fdiv)=th fall=1 td=f1
meas tran f3 when v(fdiv)=th rise=1 td=f2
let tw = f1 - 3.1e-9
meas tran f4 when v(ck4)=th rise=1 td=tw
let tw = f2 - 3.1e-9
meas tran f5 when v(ck4)=th rise=1 td=tw
if (f1 lt 0) or (f2 lt f1) or (f3 lt f2) or (f4 lt 0) or (f4 gt f1) or (f5 lt 0) or (f5 gt f2)
  echo "div_probe: an fdiv edge is missing"
  quit 1
end
let div8_rise_ps = (f1 - f4)*1e12
let div8_fall_ps = (f2 - f5)*1e12
let fdiv_duty = (f2 - f1)/(f3 - f1)
echo "div8_rise_ps = $&div8_rise_ps"
echo "div8_fall_ps = $&div8_fall_ps"
echo "fdiv_duty = $&fdiv_duty"
* ---- fdiv's periods over the window: three rising edges 6.4 ns apart
let g1 = -1
let g2 = -1
let g3 = -1
meas tran g1 when v(fdiv)=th rise=1 td=10n
meas tran g2 when v(fdiv)=th rise=2 td=10n
meas tran g3 when v(fdiv)=th rise=3 td=10n
if (g1 lt 0) or (g2 lt g1) or (g3 lt g2)
  echo "div_probe: fdiv stopped"
  quit 1
end
let fdiv_ok = (abs(g2 - g1 - 6.4e-9) lt 5e-12) and (abs(g3 - g2 - 6.4e-9) lt 5e-12)
echo "fdiv_ok = $&fdiv_ok"
* ---- reset: the chain held while rst_n is low, then its start on one ckc edge
let r1 = -1
let r2 = -1
let r3 = -1
meas tran r1 max v(ck2) from=1n to=2n
meas tran r2 max v(ck4) from=1n to=2n
meas tran r3 max v(fdiv) from=1n to=2n
if (r1 lt -0.1) or (r2 lt -0.1) or (r3 lt -0.1)
  echo "div_probe: a reset measure failed"
  quit 1
end
let rst_hold_ok = (r1 lt 0.02) and (r2 lt 0.02) and (r3 lt 0.02)
echo "rst_hold_ok = $&rst_hold_ok"
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
let s5 = -1
meas tran s1 when v(rst_n)=th rise=1
meas tran s2 when v(ck2)=th rise=1
meas tran s3 when v(ck4)=th rise=1
meas tran s4 when v(fdiv)=th rise=1
let tw = s2 - 700e-12
meas tran s5 when v(ckc)=th rise=1 td=tw
if (s1 lt 2e-9) or (s2 lt s1) or (s3 lt s2) or (s4 lt s3) or (s5 lt tw) or (s5 gt s2)
  echo "div_probe: the chain did not start after the release"
  quit 1
end
let rst_first_ps = (s5 - s1)*1e12
echo "rst_first_ps = $&rst_first_ps"
let start_ok = (s2 - s5 lt 400e-12) and (s3 - s2 lt 400e-12) and (s4 - s3 lt 400e-12)
echo "start_ok = $&start_ok"
* ---- currents over the window (three fdiv periods)
let icc = -i(vcck)
let idc = -i(vddc)
let id2 = -i(vdd2)
let id4 = -i(vdd4)
let id8 = -i(vdd8)
let h1 = -1
let h2 = -1
let h3 = -1
let h4 = -1
let h5 = -1
meas tran h1 avg icc from=10n to=29.2n
meas tran h2 avg idc from=10n to=29.2n
meas tran h3 avg id2 from=10n to=29.2n
meas tran h4 avg id4 from=10n to=29.2n
meas tran h5 avg id8 from=10n to=29.2n
if (h1 le 0) or (h2 le 0) or (h3 le 0) or (h4 le 0) or (h5 le 0)
  echo "div_probe: a supply measure failed"
  quit 1
end
let c2c_icc_ua = h1*1e6
let c2c_idd_ua = h2*1e6
let div2_idd_ua = h3*1e6
let div4_idd_ua = h4*1e6
let div8_idd_ua = h5*1e6
echo "c2c_icc_ua = $&c2c_icc_ua"
echo "c2c_idd_ua = $&c2c_idd_ua"
echo "div2_idd_ua = $&div2_idd_ua"
echo "div4_idd_ua = $&div4_idd_ua"
echo "div8_idd_ua = $&div8_idd_ua"
.endc
.end
