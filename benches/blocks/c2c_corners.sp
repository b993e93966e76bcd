* c2c_corners: harx_cml2cmos alone, a stream's and the clock's, at a corner and a temperature
*
* For the points the sign-off corners do not pair (ss with -40 C, ff with 125 C), run with the
* kit's corner libraries and an explicit temperature:
*   signoff sim benches/blocks/cmos.toml c2c_corners --corner ss --at temp=-40
*   signoff sim benches/blocks/cmos.toml c2c_corners --corner ff --at temp=125
* (and at the corners themselves, where it repeats what the word bench and div_probe measure).
*
* Sources: L1 levels (vcc, vcc - 0.3 V), linear 50 ps 0-100 % edges (30 ps 20-80 %), through
*   600 ohm a side (a CML stage's rppd load, as in the lane and the word bench).
*   stream  44 bits of PRBS7 (x^7 + x^6 + 1, from its run of seven ones) at 1.25 Gb/s, bits from
*           1 ns: 11111110000001000001100001010001111001000101 (16 transitions, the isolated
*           one after six zeros and the run 0101 among them), into xcd.
*   clock   1.25 GHz, in_p rising at 1 ns + k * 800 ps (edge midpoints), into xcc.
* Loads as in the lane: xcd's out (d) drives one harx_demux14_input (the 1:4 stage's d pin, its
*   delay cell and level 1, benches/lane/harx_demux14_input.sp) with that stage's ck2, ck4 and
*   rst_n from the clock chain; xcc's out (ckc) drives a harx_cmos_div2 and 20 fF of wire
*   (Cwk7 of harx_rx_front); ck2 drives the stage above, a second harx_cmos_div2 (ck4) and 30 fF
*   of wire; ck4 30 fF. rst_n: an sg13g2_inv_2 through 1 kohm, released at 2 ns.
* Supplies: vcc for the sources and the three converters, vddc for the stream's and the
*   clock's converters' vdd, vdd for the rest (the balanced converter below among them).
*   Two transients: vcc at the corner's vcc less half its ripple (the trough, the least level
*   shift: function) and plus half (the crest, the highest gate voltage: stress).
* Figures (the trough run unless named _crest; delays from the input's differential zero
*   crossing to the output at vdd/2):
*   c2c_stream_ok          1 if each of the 16 input transitions (6.6 to 35.4 ns) is followed
*                          by a crossing of d within 400 ps (half a bit) and d crosses vdd/2
*                          exactly 16 times over 6.5 to 36.2 ns (no glitch, no missed bit)
*   c2c_delay_min_ps, c2c_delay_max_ps   over those 16
*   ck_rise_ps, ck_fall_ps, ckc_duty     the clock converter at its edges after 20 ns
*   ck2_ok                 1 if ck2 rises at 1.6 ns spacing (within 20 ps) over 20 to 36 ns
*   c2c_idd_ua             both converters' vdd current over 20 to 36 ns, a converter
*   c2c_gate_max_v         the crest run's largest voltage gate to bulk, gate to source and gate
*                          to drain on every MOS whose gate is driven from the 2.5 V side (the
*                          pair XMn1 / XMn2 of both converters), over the whole run
*   c2c_balanced_out_mv    the highest output over 2 to 37 ns of a third converter whose inputs
*                          both sit at vcc - 0.15 V through 600 ohm (a balanced CML stage);
*   c2c_failsafe_ok        1 if that is below 10 % of vdd (the fail-safe offset holds it low)
*   lp_min_v, lp_max_v     the pair's gate levels over the trough run (lp and ln of the
*                          stream's converter, lp of the clock's); lp_max_crest_v the highest
*                          lp or ln of either over the crest run
* Every measure is checked; a missing one stops the deck with exit code 1.
.include benches/lane/harx_demux14_input.sp
.param vsel=0
vcc  vcc  0 {vsel > 0.5 ? vcc + ripple_vpp/2 : vcc - ripple_vpp/2}
vddc vddc 0 {vdd}
vdd  vdd  0 {vdd}
* ---- reset: the sequencer's CMOS driver through 1 kohm, released at 2 ns
vrs rs 0 pwl(0 {vdd} {2n-25p} {vdd} {2n+25p} 0)
xrd rd rs vdd 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- stream: PRBS7 at L1 through 600 ohm a side
vdp sp vcc pwl(
+ 0.00p 0 6575.00p 0 6625.00p -0.3 11375.00p -0.3 11425.00p 0 12175.00p 0 12225.00p -0.3
+ 16175.00p -0.3 16225.00p 0 17775.00p 0 17825.00p -0.3 20975.00p -0.3 21025.00p 0 21775.00p 0
+ 21825.00p -0.3 22575.00p -0.3 22625.00p 0 23375.00p 0 23425.00p -0.3 25775.00p -0.3
+ 25825.00p 0 28975.00p 0 29025.00p -0.3 30575.00p -0.3 30625.00p 0 31375.00p 0 31425.00p -0.3
+ 33775.00p -0.3 33825.00p 0 34575.00p 0 34625.00p -0.3 35375.00p -0.3 35425.00p 0 37200.00p 0 )
vdn sn vcc pwl(
+ 0.00p -0.3 6575.00p -0.3 6625.00p 0 11375.00p 0 11425.00p -0.3 12175.00p -0.3 12225.00p 0
+ 16175.00p 0 16225.00p -0.3 17775.00p -0.3 17825.00p 0 20975.00p 0 21025.00p -0.3
+ 21775.00p -0.3 21825.00p 0 22575.00p 0 22625.00p -0.3 23375.00p -0.3 23425.00p 0 25775.00p 0
+ 25825.00p -0.3 28975.00p -0.3 29025.00p 0 30575.00p 0 30625.00p -0.3 31375.00p -0.3
+ 31425.00p 0 33775.00p 0 33825.00p -0.3 34575.00p -0.3 34625.00p 0 35375.00p 0 35425.00p -0.3
+ 37200.00p -0.3 )
rsp sp din_p 600
rsn sn din_n 600
* ---- 1.25 GHz clock at L1 through 600 ohm a side
vckp ckp_s vcc pulse(-0.3 0 {1n-25p} 50p 50p 350p 800p)
vckn ckn_s vcc pulse(0 -0.3 {1n-25p} 50p 50p 350p 800p)
rckp ckp_s ck_p 600
rckn ckn_s ck_n 600
* ---- the two converters and their next stages
xcd din_p din_n d vcc vddc 0 harx_cml2cmos
xcc ck_p ck_n ckc vcc vddc 0 harx_cml2cmos
xd2 ckc rst_n ck2 ck2b vdd 0 harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vdd 0 harx_cmos_div2
xl d ck2 ck4 rst_n vdd 0 harx_demux14_input
* ---- a third converter on a balanced input (a CML stage at its balanced operating point,
*      vcc - 0.15 V on both inputs through 600 ohm): the fail-safe offset's defined level
vbal bal vcc dc -0.15
rbp bal inb_p 600
rbn bal inb_n 600
xcb inb_p inb_n ob vcc vdd 0 harx_cml2cmos
cob ob 0 10f
* estimated wire loads: ckc to the first divider (Cwk7 of harx_rx_front); ck2, ck4
cwk ckc 0 20f
cw2 ck2 0 30f
cw4 ck4 0 30f
.control
set num_threads=1
* ---- the trough run: function
tran 5p 37n 0 5p
let th = v(vdd)[0]/2
let vi = v(din_p) - v(din_n)
let vk = v(ck_p) - v(ck_n)
* the 16 source transitions: time and sense (1 rising: the bit becomes a one)
compose ts values 6.6e-9 11.4e-9 12.2e-9 16.2e-9 17.8e-9 21.0e-9 21.8e-9 22.6e-9 23.4e-9 25.8e-9 29.0e-9 30.6e-9 31.4e-9 33.8e-9 34.6e-9 35.4e-9
let ntr = length(ts)
let dly = vector(ntr)
let nbad = 0
let k = 0
while k < ntr
  let tw = ts[k] - 100e-12
  let tx = -1
  let ty = -1
  meas tran tx when vi=0 cross=1 td=$&tw
  meas tran ty when v(d)=$&th cross=1 td=$&tx
  if (tx lt tw) or (ty lt tx)
    echo "c2c_corners: a d transition is missing after $&tw"
    quit 1
  end
  let dly[k] = ty - tx
  if dly[k] gt 400e-12
    let nbad = nbad + 1
  end
  let k = k + 1
end
* d crosses vdd/2 exactly once a transition over the window (no glitch, no missed bit)
let dn = v(d) - th
let nx = 0
let j = 1
let tv = time
let n1 = length(tv)
while j < n1
  if (tv[j] gt 6.5e-9) and (tv[j] lt 36.2e-9)
    if ((dn[j] gt 0) and (dn[j-1] le 0)) or ((dn[j] le 0) and (dn[j-1] gt 0))
      let nx = nx + 1
    end
  end
  let j = j + 1
end
let c2c_stream_ok = (nbad eq 0) and (nx eq ntr)
let c2c_delay_min_ps = vecmin(dly)*1e12
let c2c_delay_max_ps = vecmax(dly)*1e12
echo "c2c_stream_crossings = $&nx"
echo "c2c_stream_ok = $&c2c_stream_ok"
if c2c_stream_ok lt 0.5
  echo "c2c_corners: c2c_stream_ok is 0"
  quit 1
end
echo "c2c_delay_min_ps = $&c2c_delay_min_ps"
echo "c2c_delay_max_ps = $&c2c_delay_max_ps"
* ---- the clock converter
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
meas tran a1 when vk=0 rise=1 td=20.1n
meas tran a2 when v(ckc)=$&th rise=1 td=a1
meas tran a3 when vk=0 fall=1 td=20.1n
meas tran a4 when v(ckc)=$&th fall=1 td=a3
if (a1 lt 0) or (a2 lt a1) or (a3 lt 0) or (a4 lt a3)
  echo "c2c_corners: a ckc edge is missing"
  quit 1
end
let ck_rise_ps = (a2 - a1)*1e12
let ck_fall_ps = (a4 - a3)*1e12
let ckc_duty = (a4 - a2)/800e-12
if a4 lt a2
  let ckc_duty = 1 + (a4 - a2)/800e-12
end
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ckc_duty = $&ckc_duty"
* ---- ck2: ten rises 1.6 ns apart from 20 ns
let ck2_ok = 1
let tr0 = -1
meas tran tr0 when v(ck2)=$&th rise=1 td=20n
if tr0 lt 0
  echo "c2c_corners: ck2 does not rise after 20 ns"
  quit 1
end
let j = 1
while j < 10
  let tr1 = -1
  let tw = tr0 + 0.8e-9
  meas tran tr1 when v(ck2)=$&th rise=1 td=$&tw
  if (tr1 lt tw) or (abs(tr1 - tr0 - 1.6e-9) gt 20e-12)
    let ck2_ok = 0
  end
  if tr1 lt tw
    break
  end
  let tr0 = tr1
  let j = j + 1
end
echo "ck2_ok = $&ck2_ok"
if ck2_ok lt 0.5
  echo "c2c_corners: ck2_ok is 0"
  quit 1
end
* ---- currents and levels
let idc = -i(vddc)
let h1 = -1
meas tran h1 avg idc from=20n to=36n
if h1 le 0
  echo "c2c_corners: the vdd measure failed"
  quit 1
end
let c2c_idd_ua = h1*1e6/2
echo "c2c_idd_ua = $&c2c_idd_ua"
let lmin = vecmin(v(xcd.lp))
let lmax = vecmax(v(xcd.lp))
let g = vecmin(v(xcd.ln))
if g lt lmin
  let lmin = g
end
let g = vecmax(v(xcd.ln))
if g gt lmax
  let lmax = g
end
let g = vecmin(v(xcc.lp))
if g lt lmin
  let lmin = g
end
let g = vecmax(v(xcc.lp))
if g gt lmax
  let lmax = g
end
echo "lp_min_v = $&lmin"
echo "lp_max_v = $&lmax"
let h2 = -1
meas tran h2 max v(ob) from=2n to=37n
if h2 lt -0.1
  echo "c2c_corners: the balanced converter's measure failed"
  quit 1
end
let c2c_balanced_out_mv = h2*1e3
let c2c_failsafe_ok = h2 lt 0.1*v(vdd)[0]
echo "c2c_balanced_out_mv = $&c2c_balanced_out_mv"
echo "c2c_failsafe_ok = $&c2c_failsafe_ok"
if c2c_failsafe_ok lt 0.5
  echo "c2c_corners: c2c_failsafe_ok is 0"
  quit 1
end
* ---- the crest run: the gates' stress over the whole run
alterparam vsel = 1
reset
tran 5p 37n 0 5p
let gmax = vecmax(abs(v(xcd.lp)))
let g = vecmax(abs(v(xcd.ln)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.lp)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.ln)))
if g gt gmax
  let gmax = g
end
echo "lp_max_crest_v = $&gmax"
let g = vecmax(abs(v(xcd.lp) - v(xcd.ns)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcd.ln) - v(xcd.ns)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcd.lp) - v(xcd.m)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcd.ln) - v(xcd.a)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.lp) - v(xcc.ns)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.ln) - v(xcc.ns)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.lp) - v(xcc.m)))
if g gt gmax
  let gmax = g
end
let g = vecmax(abs(v(xcc.ln) - v(xcc.a)))
if g gt gmax
  let gmax = g
end
echo "c2c_gate_max_v = $&gmax"
.endc
.end
