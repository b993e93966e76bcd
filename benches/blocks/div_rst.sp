* div_rst: harx_cmos_div2's reset: the states while rst_n is low (ck static low, static high,
* toggling), and which ck edge gives q's first rising edge after the release (recovery time)
*
* DUT: harx_cmos_div2 as the lane's ck2 divider, on its own vdd source (vdm).
* Drivers: ck from an sg13g2_inv_2 (the clock converter's output stage) on an ideal 1.25 GHz pulse
* of 50 ps 0-100 % ramps; ck rises at 1.4 ns + k*0.8 ns (edge midpoints at the source). rst_n from
* an sg13g2_inv_2 (the sequencer's CMOS driver) through 1 kohm, its input ramp 50 ps.
* Loads as in the lane: q (ck2) drives the next harx_cmos_div2 (ck4, on the same rst_n), one
* harx_demux14_input (the carried stage's inputs) and harx_demux14_load7 (the other seven, their d
* pins held low), 30 fF of estimated wire on ck2 and on ck4; rst_n reaches the DUT, the next
* divider and all eight stages' RESET_B pins (the lane's reset net, less the third divider).
* Runs and figures:
*   op, rst_n low, ck static low, then static high (ckm = 0, 1): the DUT's q, qb and internal
*     nodes x, y, qn, rst; rst_static_ok = 1 when q, x, y are within 20 mV of vss and qb, qn, rst
*     within 20 mV of vdd in both.
*   tran, ck toggling, rst_n low until 5 ns: over 2 .. 5 ns the highest q, x and y and the
*     lowest qn and qb (rst_q_max_mv, rst_x_max_mv, rst_y_max_mv, rst_qn_min_mv, rst_qb_min_mv);
*     rst_hold_ok = 1 when q stays within 20 mV of vss and qb of vdd, and x, y, qn (held by their
*     reset-state devices, kicked by ck through the gate-drain capacitance of XP2, XP3, XN4)
*     within 10 % of vdd of their rails.
*   recovery: bisection (8 runs, 3 ps) of the release against the ck rising edge near 6.2 ns, on
*     the time rec from rst_n crossing vdd/2 at the DUT's pin to the first ck rising edge after it
*     (at vdd/2): the least rec for which q's first rising edge comes on that ck edge, within 10 ps
*     of q's steady delay after ck (rst_rec_ps; below it q rises late on that edge, or on the
*     next one);
*     rst_ck_to_q_ps, that steady delay (ck rising to q rising, from the same run);
*     rst_at_q_v, rst_n's level when q first rises in the run that gave rst_rec_ps (the earliest
*     that any cell on rst_n sees a clock edge after the release);
*     chain_ok = 1 when the next divider's first rising edge follows q's first rising edge (within
*     400 ps): both start on the same ck edge.
.param ckm=2 tr=5n
vdd vdd 0 {vdd}
vdm vdm 0 {vdd}
vdr vdr 0 {vdd}
* ---- ck: toggling (ckm 2), or static: ckm 0 low, ckm 1 high (the inverter's input the other)
.if (ckm == 2)
vcs cs 0 pulse(0 {vdd} {1n-25p} 50p 50p 350p 800p)
.elseif (ckm == 1)
vcs cs 0 0
.else
vcs cs 0 {vdd}
.endif
xck ck cs vdd 0 sg13g2_inv_2
* ---- rst_n: low, released at tr (the driver's input falls)
vrs rs 0 pwl(0 {vdd} {tr-25p} {vdd} {tr+25p} 0)
xrd rd rs vdr 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- DUT and its loads
xdut ck rst_n ck2 ck2b vdm 0 harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vdd 0 harx_cmos_div2
.include benches/lane/harx_demux14_input.sp
xl0 0 ck2 ck4 rst_n vdd 0 harx_demux14_input
xl7 0 0 0 0 0 0 0 ck2 ck4 rst_n vdd 0 harx_demux14_load7
* estimated wire loads: ck2 and ck4 to eight stages and the next divider
cw2 ck2 0 30f
cw4 ck4 0 30f
.tran 2p 11n
.control
* loop state in shell variables: each run makes a new plot, and vectors stay in theirs
set sok = 1
* ---- reset states, ck static low (ckm 0) and static high (ckm 1)
set m = 0
while $m lt 2
  alterparam ckm = $m
  reset
  op
  let vd = v(vdd)
  let uq = v(ck2)
  let uqb = v(ck2b)
  let ux = v(xdut.x)
  let uy = v(xdut.y)
  let uqn = v(xdut.qn)
  let ur = v(xdut.rst)
  echo "ck static $m: q $&uq qb $&uqb x $&ux y $&uy qn $&uqn rst $&ur"
  if (uq gt 0.02) or (ux gt 0.02) or (uy gt 0.02)
    set sok = 0
  end
  if (uqb lt vd - 0.02) or (uqn lt vd - 0.02) or (ur lt vd - 0.02)
    set sok = 0
  end
  let mn = $m + 1
  set m = $&mn
end
let rst_static_ok = $sok
echo "rst_static_ok = $&rst_static_ok"
* ---- ck toggling: hold while rst_n is low (run 0), then the recovery bisection. Run 0 (release
*      at 5 ns) gives rst_n's delay from the driver's edge; the bisection then moves the release so
*      that rst_n crosses vdd/2 between 50 ps after the ck rising edge near 5.4 ns (lo) and 30 ps
*      before the next (hi): the first ck edge after the crossing is then the one near 6.2 ns.
alterparam ckm = 2
set chok = 1
set it = 0
set trv = 5e-9
set rec_ok = -1
set lo = 0
set hi = 0
while $it lt 11
  alterparam tr = $trv
  reset
  run
  let th = v(vdd)[0]/2
  let vd = v(vdd)[0]
  * rst_n at vdd/2, the ck rising edge after it, q's first rise, the next divider's first rise
  let g1 = -1
  let g2 = -1
  let g3 = -1
  let g4 = -1
  meas tran g1 when v(rst_n)=$&th rise=1
  meas tran g2 when v(ck)=$&th rise=1 td=$&g1
  meas tran g3 when v(ck2)=$&th rise=1
  meas tran g4 when v(ck4)=$&th rise=1
  if (g1 lt 0) or (g2 lt g1) or (g3 lt g1) or (g4 lt g3)
    echo "div_rst: an edge after the release is missing"
    quit 1
  end
  * q's steady delay: the ck rising edge 1.6 ns after q's first rise made q's next rise
  let tw = g3 + 1.6e-9 - 400e-12
  let h1 = -1
  let h2 = -1
  meas tran h1 when v(ck)=$&th rise=1 td=$&tw
  meas tran h2 when v(ck2)=$&th rise=1 td=$&h1
  if (h1 lt tw) or (h2 lt h1)
    echo "div_rst: q stopped after its first edge"
    quit 1
  end
  let cq = h2 - h1
  * rec: rst_n's crossing to the first ck rising edge after it; good: q's first rise comes on
  * that edge, with its steady delay (10 ps)
  let rec = g2 - g1
  let good = (abs(g3 - g2 - cq) lt 10e-12)
  * rst_n's level when q first rises (the stages on ck2 see their first clock edge then)
  let vq = -1
  meas tran vq find v(rst_n) at=$&g3
  if (g4 - g3) gt 400e-12
    set chok = 0
  end
  echo "run $it: tr $trv s, rst_n to the next ck edge $&rec s, q's first rise on it $&good"
  let trx = $trv
  if $it = 0
    * the hold while rst_n was low, 2 ns .. 5 ns
    let q1 = -1
    let q2 = -1
    let q3 = -1
    let q4 = -1
    let q5 = -1
    meas tran q5 max v(xdut.y) from=2n to=5n
    meas tran q1 max v(ck2) from=2n to=5n
    meas tran q2 max v(xdut.x) from=2n to=5n
    meas tran q3 min v(xdut.qn) from=2n to=5n
    meas tran q4 min v(ck2b) from=2n to=5n
    if (q1 lt -0.1) or (q3 lt -0.1) or (q4 lt -0.1)
      echo "div_rst: a hold measure failed"
      quit 1
    end
    let rst_q_max_mv = q1*1e3
    let rst_x_max_mv = q2*1e3
    let rst_qn_min_mv = q3*1e3
    let rst_qb_min_mv = q4*1e3
    let rst_y_max_mv = q5*1e3
    echo "rst_q_max_mv = $&rst_q_max_mv"
    echo "rst_x_max_mv = $&rst_x_max_mv"
    echo "rst_qn_min_mv = $&rst_qn_min_mv"
    echo "rst_qb_min_mv = $&rst_qb_min_mv"
    echo "rst_y_max_mv = $&rst_y_max_mv"
    let rst_hold_ok = (q1 lt 0.02) and (q4 gt vd - 0.02) and (q2 lt 0.1*vd) and (q5 lt 0.1*vd) and (q3 gt 0.9*vd)
    echo "rst_hold_ok = $&rst_hold_ok"
    let rst_ck_to_q_ps = cq*1e12
    echo "rst_ck_to_q_ps = $&rst_ck_to_q_ps"
    * the window of releases for the bisection, from rst_n's delay
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=$&th rise=1 td=5.3e-9
    meas tran tb when v(ck)=$&th rise=1 td=6.1e-9
    if (ta lt 5.3e-9) or (tb lt 6.1e-9)
      echo "div_rst: no ck edge near 5.4 or 6.2 ns"
      quit 1
    end
    let dl = g1 - trx
    let lov = ta + 50e-12 - dl
    let hiv = tb - 30e-12 - dl
    set lo = $&lov
    set hi = $&hiv
    set trv = $&lov
  end
  if $it = 1
    * lo: rst_n crossed 0.75 ns ahead of the edge, q must rise on it
    if good eq 0
      echo "div_rst: the recovery time exceeds 750 ps"
      quit 1
    end
    set rec_ok = $&rec
    set vq_ok = $&vq
    set trv = $hi
  end
  if $it = 2
    * hi: rst_n crossed 30 ps ahead of the edge, q must not rise on it
    if good eq 1
      echo "div_rst: q rose on an edge 30 ps after the release"
      quit 1
    end
  end
  if $it ge 2
    * bisection between lo (q rises on the edge) and hi (it does not)
    let lov = $lo
    let hiv = $hi
    if $it ge 3
      if good eq 1
        let lov = trx
        set rec_ok = $&rec
        set vq_ok = $&vq
      else
        let hiv = trx
      end
    end
    set lo = $&lov
    set hi = $&hiv
    let trn = 0.5*(lov + hiv)
    set trv = $&trn
  end
  let itn = $it + 1
  set it = $&itn
end
let rec = $rec_ok
if rec lt 0
  echo "div_rst: the bisection found no release that gives the edge"
  quit 1
end
let rst_rec_ps = rec*1e12
echo "rst_rec_ps = $&rst_rec_ps"
let rst_at_q_v = $vq_ok
echo "rst_at_q_v = $&rst_at_q_v"
let chain_ok = $chok
echo "chain_ok = $&chain_ok"
.endc
.end
