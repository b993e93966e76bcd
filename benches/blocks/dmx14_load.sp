* dmx14_load: harx_demux14_load7 (the lane's cheap load of seven 1:4 stages) against seven full
* harx_demux14_input, on the nets the lane gives them
*
* Circuit (the same in both runs; only the seven loads change):
*   d1     a stream: harx_cml2cmos on a 1.25 Gb/s CML pattern (1100, bits changing 400 ps before
*          the clock's CML input rises, as in the lane), L1 levels, linear 50 ps 0-100% edges,
*          through 600 ohm a side (as benches/blocks/div_probe.sp drives its converter); d1 drives
*          the first of the seven loads' d pins, the measured one.
*   dx     the other six loads' d pins and the eighth stage's, from one sg13g2_inv_2 on a 1010
*          pattern at 1.25 Gb/s (as div_probe).
*   clock  the 1.25 GHz CML clock through 600 ohm a side into its own harx_cml2cmos (ckc, 20 fF of
*          wire), then ckc -> harx_cmos_div2 -> ck2 -> harx_cmos_div2 -> ck4 -> harx_cmos_div2 ->
*          fdiv, 30 fF of estimated wire on ck2 and ck4 and 10 fF on fdiv, as in div_probe.
*   rst_n  low from the start, released at 2 ns by an sg13g2_inv_2 (the sequencer's CMOS driver)
*          through 1 kohm; it reaches the three dividers and all eight stages.
*   loads  the eighth (carried) stage as one harx_demux14_input in both runs; then
*            cfg 0: seven harx_demux14_input (d1, then dx six times)
*            cfg 1: one harx_demux14_load7 (d1, dx six times)
*          cfg 2 and 3 hold the seven loads alone (their nets on sources) for the MOS count:
*          ngspice's inventory of the circuit, one PSP103VA instance a MOS (a MOS of several
*          fingers is one), printed as mos_full7 and mos_load7.
* Figures, each as NAME_full, NAME_eq and NAME_diff (eq - full; the time window 10 .. 26 ns,
* every figure a mean over the edges there, at vdd/2 and 20-80 % of vdd):
*   d_rise_ps, d_fall_ps     the stream converter: in_p - in_n zero crossing to d1 rising / falling
*   d_tr_ps, d_tf_ps         d1's 20-80 % rise and fall times
*   ck2_rise_ps, ck2_fall_ps ckc rising to ck2 rising / falling (the edge that made it)
*   ck2_tr_ps, ck2_tf_ps     ck2's 20-80 % rise and fall times
*   ck4_rise_ps, ck4_fall_ps ck2 rising to ck4 rising / falling
*   ck4_tr_ps, ck4_tf_ps     ck4's 20-80 % rise and fall times
*   rst_ps, rst_tr_ps        the driver's input edge to rst_n at vdd/2; rst_n's 20-80 % rise
* load7_ok = 1 when every delay agrees within 2 ps and every edge within 3 %.
* Every measure is checked; a missing one stops the deck with exit code 1.
.param cfg=0
vdd  vdd  0 {vdd}
.if (cfg < 2)
vcck vcck 0 {vcc}
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
* ---- the stream: 1100 at 1.25 Gb/s, L1, through 600 ohm a side (bits change at 0.6 ns + k*0.8 ns)
vdp dp_s vcck pulse(-0.3 0 {1.4n-25p} 50p 50p 1550p 3200p)
vdn dn_s vcck pulse(0 -0.3 {1.4n-25p} 50p 50p 1550p 3200p)
rdp dp_s din_p 600
rdn dn_s din_n 600
xcd din_p din_n d1 vcck vddc 0 harx_cml2cmos
* ---- 1.25 GHz CML clock at L1 through 600 ohm a side, in_p rising at 1 ns + k*0.8 ns
vckp ckp_s vcck pulse(-0.3 0 {1n-25p} 50p 50p 350p 800p)
vckn ckn_s vcck pulse(0 -0.3 {1n-25p} 50p 50p 350p 800p)
rckp ckp_s ck_p 600
rckn ckn_s ck_n 600
xcc ck_p ck_n ckc vcck vddc 0 harx_cml2cmos
* ---- the divider chain
xd2 ckc rst_n ck2 ck2b vdd 0 harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vdd 0 harx_cmos_div2
xd8 ck4 rst_n fdiv fdivb vdd 0 harx_cmos_div2
* ---- reset: the sequencer's CMOS driver through 1 kohm, released at 2 ns
vrs rs 0 pwl(0 {vdd} {2n-25p} {vdd} {2n+25p} 0)
xrd rd rs vddr 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- the other d pins: 1010 at 1.25 Gb/s from one CMOS driver
vds ds 0 pulse(0 {vdd} {1.4n-25p} 50p 50p 750p 1600p)
xdx dx ds vdd 0 sg13g2_inv_2
* ---- the eighth (carried) stage, the same in both runs
xl0 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
* estimated wire loads: ckc to the first divider; ck2 and ck4 to eight stages and the next
* divider; fdiv to the logic
cwk ckc 0 20f
cw2 ck2 0 30f
cw4 ck4 0 30f
cwf fdiv 0 10f
.else
* ---- count only: the loads' nets on sources
vd1 d1 0 0
vdx dx 0 0
vc2 ck2 0 0
vc4 ck4 0 0
vrn rst_n 0 0
.endif
.include benches/lane/harx_demux14_input.sp
.if (cfg == 0)
xl1 d1 ck2 ck4 rst_n vdd 0 harx_demux14_input
xl2 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl3 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl4 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl5 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl6 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl7 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
.elseif (cfg == 1)
xl7 d1 dx dx dx dx dx dx ck2 ck4 rst_n vdd 0 harx_demux14_load7
.elseif (cfg == 2)
xl1 d1 ck2 ck4 rst_n vdd 0 harx_demux14_input
xl2 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl3 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl4 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl5 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl6 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
xl7 dx ck2 ck4 rst_n vdd 0 harx_demux14_input
.else
xl7 d1 dx dx dx dx dx dx ck2 ck4 rst_n vdd 0 harx_demux14_load7
.endif
.tran 5p 26.5n
.control
* figures: 0 d_rise 1 d_fall 2 d_tr 3 d_tf 4 ck2_rise 5 ck2_fall 6 ck2_tr 7 ck2_tf
*          8 ck4_rise 9 ck4_fall 10 ck4_tr 11 ck4_tf 12 rst 13 rst_tr
set names = ( d_rise_ps d_fall_ps d_tr_ps d_tf_ps ck2_rise_ps ck2_fall_ps ck2_tr_ps ck2_tf_ps ck4_rise_ps ck4_fall_ps ck4_tr_ps ck4_tf_ps rst_ps rst_tr_ps )
set cf = 0
while $cf lt 2
  alterparam cfg = $cf
  reset
  run
  let th = v(vdd)[0]/2
  let lo = 0.2*v(vdd)[0]
  let hi = 0.8*v(vdd)[0]
  let fg = vector(14)
  * ---- d1: the converter's delay and edges, every transition in 10 .. 26 ns (ten)
  let vi = v(din_p) - v(din_n)
  let sr = 0
  let sf = 0
  let str = 0
  let stf = 0
  let nr = 0
  let nf = 0
  let k = 0
  while k lt 10
    let ts = 10.2e-9 + k*1.6e-9 - 200e-12
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    meas tran t1 when vi=0 cross=1 td=$&ts
    meas tran t2 when v(d1)=$&th cross=1 td=$&t1
    meas tran t3 when v(d1)=$&lo cross=1 td=$&ts
    meas tran t4 when v(d1)=$&hi cross=1 td=$&ts
    if (t1 lt ts) or (t2 lt t1) or (t3 lt ts) or (t4 lt ts)
      echo "dmx14_load: a d1 edge is missing after $&ts"
      quit 1
    end
    * a rising edge: the 80 % crossing comes after the 20 % one
    if t4 gt t3
      let sr = sr + (t2 - t1)
      let str = str + (t4 - t3)
      let nr = nr + 1
    else
      let sf = sf + (t2 - t1)
      let stf = stf + (t3 - t4)
      let nf = nf + 1
    end
    let k = k + 1
  end
  if (nr lt 1) or (nf lt 1)
    echo "dmx14_load: d1 has no rising or no falling edge"
    quit 1
  end
  let fg[0] = sr/nr*1e12
  let fg[1] = sf/nf*1e12
  let fg[2] = str/nr*1e12
  let fg[3] = stf/nf*1e12
  * ---- ck2: ckc rising to ck2 rising (eight) and falling (eight); edges
  let s1 = 0
  let s2 = 0
  let s3 = 0
  let s4 = 0
  let k = 0
  while k lt 8
    let ts = 10e-9 + k*1.6e-9
    let b1 = -1
    let b2 = -1
    meas tran b1 when v(ck2)=$&th rise=1 td=$&ts
    meas tran b2 when v(ck2)=$&th fall=1 td=$&b1
    let tw = b1 - 700e-12
    let c1 = -1
    meas tran c1 when v(ckc)=$&th rise=1 td=$&tw
    let tw = b2 - 700e-12
    let c2 = -1
    meas tran c2 when v(ckc)=$&th rise=1 td=$&tw
    let tw = b1 - 400e-12
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(ck2)=$&lo rise=1 td=$&tw
    meas tran r2 when v(ck2)=$&hi rise=1 td=$&tw
    let tw = b2 - 400e-12
    let f1 = -1
    let f2 = -1
    meas tran f1 when v(ck2)=$&hi fall=1 td=$&tw
    meas tran f2 when v(ck2)=$&lo fall=1 td=$&tw
    if (b1 lt ts) or (b2 lt b1) or (c1 lt 0) or (c1 gt b1) or (c2 lt 0) or (c2 gt b2) or (r1 lt 0) or (r2 lt r1) or (f1 lt 0) or (f2 lt f1)
      echo "dmx14_load: a ck2 edge is missing after $&ts"
      quit 1
    end
    let s1 = s1 + (b1 - c1)
    let s2 = s2 + (b2 - c2)
    let s3 = s3 + (r2 - r1)
    let s4 = s4 + (f2 - f1)
    let k = k + 1
  end
  let fg[4] = s1/8*1e12
  let fg[5] = s2/8*1e12
  let fg[6] = s3/8*1e12
  let fg[7] = s4/8*1e12
  * ---- ck4: ck2 rising to ck4 rising (four) and falling (four); edges
  let s1 = 0
  let s2 = 0
  let s3 = 0
  let s4 = 0
  let k = 0
  while k lt 4
    let ts = 10e-9 + k*3.2e-9
    let b1 = -1
    let b2 = -1
    meas tran b1 when v(ck4)=$&th rise=1 td=$&ts
    meas tran b2 when v(ck4)=$&th fall=1 td=$&b1
    let tw = b1 - 1.5e-9
    let c1 = -1
    meas tran c1 when v(ck2)=$&th rise=1 td=$&tw
    let tw = b2 - 1.5e-9
    let c2 = -1
    meas tran c2 when v(ck2)=$&th rise=1 td=$&tw
    let tw = b1 - 600e-12
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(ck4)=$&lo rise=1 td=$&tw
    meas tran r2 when v(ck4)=$&hi rise=1 td=$&tw
    let tw = b2 - 600e-12
    let f1 = -1
    let f2 = -1
    meas tran f1 when v(ck4)=$&hi fall=1 td=$&tw
    meas tran f2 when v(ck4)=$&lo fall=1 td=$&tw
    if (b1 lt ts) or (b2 lt b1) or (c1 lt 0) or (c1 gt b1) or (c2 lt 0) or (c2 gt b2) or (r1 lt 0) or (r2 lt r1) or (f1 lt 0) or (f2 lt f1)
      echo "dmx14_load: a ck4 edge is missing after $&ts"
      quit 1
    end
    let s1 = s1 + (b1 - c1)
    let s2 = s2 + (b2 - c2)
    let s3 = s3 + (r2 - r1)
    let s4 = s4 + (f2 - f1)
    let k = k + 1
  end
  let fg[8] = s1/4*1e12
  let fg[9] = s2/4*1e12
  let fg[10] = s3/4*1e12
  let fg[11] = s4/4*1e12
  * ---- rst_n: the driver's input edge (2 ns) to rst_n at vdd/2; its 20-80 % rise
  let g1 = -1
  let g2 = -1
  let g3 = -1
  meas tran g1 when v(rst_n)=$&th rise=1
  meas tran g2 when v(rst_n)=$&lo rise=1
  meas tran g3 when v(rst_n)=$&hi rise=1
  if (g1 lt 2e-9) or (g2 lt 2e-9) or (g3 lt g2)
    echo "dmx14_load: no rst_n release"
    quit 1
  end
  let fg[12] = (g1 - 2e-9)*1e12
  let fg[13] = (g3 - g2)*1e12
  * ---- keep this run's plot (its figures are fg there)
  if $cf = 0
    set pfull = $curplot
  else
    set peq = $curplot
  end
  let cfn = $cf + 1
  set cf = $&cfn
end
* ---- both runs: full, equivalent, difference; the agreement (delays 2 ps, edges 3 %)
let ff = {$pfull}.fg
let fe = {$peq}.fg
let isdly = vector(14)*0
let isdly[0] = 1
let isdly[1] = 1
let isdly[4] = 1
let isdly[5] = 1
let isdly[8] = 1
let isdly[9] = 1
let isdly[12] = 1
let ok = 1
let j = 0
foreach nm $names
  let a = ff[j]
  let b = fe[j]
  let c = b - a
  echo "{$nm}_full = $&a"
  echo "{$nm}_eq = $&b"
  echo "{$nm}_diff = $&c"
  if isdly[j] gt 0.5
    if abs(c) gt 2
      let ok = 0
    end
  else
    if abs(c) gt 0.03*a
      let ok = 0
    end
  end
  let j = j + 1
end
let load7_ok = ok
echo "load7_ok = $&load7_ok"
* ---- MOS count of each load alone: ngspice's inventory, one PSP103VA instance a MOS
alterparam cfg = 2
reset
inventory > dmx14_load_inv2.txt
echo s/^PSP103VA:/mos_full7 =/p > dmx14_load_cnt.sed
shell sed -n -f dmx14_load_cnt.sed dmx14_load_inv2.txt
alterparam cfg = 3
reset
inventory > dmx14_load_inv3.txt
echo s/^PSP103VA:/mos_load7 =/p > dmx14_load_cnt.sed
shell sed -n -f dmx14_load_cnt.sed dmx14_load_inv3.txt
.endc
.end
