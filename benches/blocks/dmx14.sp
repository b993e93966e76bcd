* harx_demux14 bench: function with real clock and data edges, clock-to-q, current, and the
* sampling window of the first level
*
* DUT: harx_demux14 on its own vdd source (vdm).
* Drivers (real edges and source impedance): d from an sg13g2_inv_2 (the output stage of
* harx_cml2cmos) fed by an ideal CMOS pattern of 50 ps 0-100% ramps (30 ps 20-80%); ck2 from an
* sg13g2_buf_4 and ck4 from an sg13g2_buf_2 fed by ideal 625 MHz and 312.5 MHz pulses of the
* same ramps, ck4 rising 150 ps after every second ck2 rising edge at the sources (the
* divider's delay), so the word boundary is known.
* Reset: rst_n low from the start (the outputs are read there), released at 0.3 ns, before the
* clocks start, by an sg13g2_inv_2 (the sequencer's CMOS driver, on vddr) through 1 kohm.
* Loads as in the lane: ck2, ck4 and rst_n also reach seven other 1:4 stages
* (harx_demux14_load7 of benches/lane/harx_demux14_input.sp, calibrated against seven
* harx_demux14_input by benches/blocks/dmx14_load.sp; its d pins held low) and 30 fF of
* estimated wire each on ck2 and ck4; q0..q3 5 fF each (a gearbox flip-flop input and wire).
* Pattern: 52 bits of PRBS7 (seed 1) on d; bit k's boundary at tc0 - sk + k*800 ps at the
* source, ck2 rising edge j at tc0 + j*1.6 ns; ck4 rises on the even j. Edge j rising samples
* x(2j), falling x(2j+1). The word after ck4 rises on edge 2m holds x(4m-4) .. x(4m-1) on
* q0..q3; it is read at the next ck4 falling crossing at the DUT's pin (the lane's
* convention), for m = 1 .. 12: 48 bits checked.
* Runs: sk = 460 ps (near the middle of the window: the ck2 pin's edge about 400 ps after dd's
* transitions, dd being d behind the DUT's delay cell and the drivers' delays: function,
* clock-to-q, current); then a bisection of sk for the first level's sampling window (6 steps
* each side over 560 ps: 8.75 ps): the least
* d-to-ck2 time (setup) and ck2-to-next-d time (hold) that give no error, referred to the DUT's
* d and ck2 pins (the delay cell makes the setup large and the hold negative there).
* Figures: dmx14_rst_q_max_mv (the highest q0..q3 while rst_n is low, 0 .. 0.3 ns, from the
* operating point on), dmx14_errors, dmx14_bits, dmx14_ck4_to_q_ps (ck4 rising at the pin to the last q
* crossing, worst), dmx14_idd_ua, dmx14_power_uw, dmx14_setup_ps, dmx14_hold_ps,
* dmx14_window_ps (setup + hold: the aperture, with the 800 ps bit less it as the margin).
.param sk=460p tc0=2n
vdd vdd 0 {vdd}
vdm vdm 0 {vdd}
vddr vddr 0 {vdd}
* ---- reset: the sequencer's CMOS driver through 1 kohm, released at 0.3 ns
vrs rs 0 pwl(0 {vdd} 275p {vdd} 325p 0)
xrd rd rs vddr 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- drivers
vds ds 0 pwl(
+ 0p {vdd} 3975p {vdd} 4025p {0} 5575p {0} 5625p {vdd} 8775p {vdd} 8825p {0} 9575p {0}
+ 9625p {vdd} 10375p {vdd} 10425p {0} 11175p {0} 11225p {vdd} 13575p {vdd} 13625p {0}
+ 16775p {0} 16825p {vdd} 18375p {vdd} 18425p {0} 19175p {0} 19225p {vdd} 21575p {vdd}
+ 21625p {0} 22375p {0} 22425p {vdd} 23175p {vdd} 23225p {0} 24775p {0} 24825p {vdd}
+ 26375p {vdd} 26425p {0} 28775p {0} 28825p {vdd} 29575p {vdd} 29625p {0} 30375p {0}
+ 30425p {vdd} 31175p {vdd} 31225p {0} 31975p {0} 32025p {vdd} 33575p {vdd} 33625p {0}
+ 37575p {0} 37625p {vdd} 38375p {vdd} 38425p {0} 39175p {0} 39225p {vdd}
+ ) td={tc0-sk}
xdd d ds vdd 0 sg13g2_inv_2
vc2 c2s 0 pulse(0 {vdd} {tc0-25p} 50p 50p 750p 1600p)
xd2 ck2 c2s vdd 0 sg13g2_buf_4
vc4 c4s 0 pulse(0 {vdd} {tc0+150p-25p} 50p 50p 1550p 3200p)
xd4 ck4 c4s vdd 0 sg13g2_buf_2
* ---- DUT
xdut d ck2 ck4 rst_n q0 q1 q2 q3 vdm 0 harx_demux14
* ---- loads: the seven other 1:4 stages (bench load; their d pins held low)
.include benches/lane/harx_demux14_input.sp
xl7 0 0 0 0 0 0 0 ck2 ck4 rst_n vdd 0 harx_demux14_load7
* estimated wire loads: ck2 and ck4 to eight 1:4 stages; q0..q3 to the gearbox
cw2 ck2 0 30f
cw4 ck4 0 30f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
.tran 5p 45n
.control
* loop state in shell variables: each run makes a new plot, and vectors stay in theirs
set it = 0
set lo_s = -100e-12
set hi_s = 460e-12
set lo_h = 460e-12
set hi_h = 1020e-12
set skv = 460e-12
while $it < 13
  alterparam sk = $skv
  reset
  run
  compose pat values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0
  let thr = 0.5*v(vdd)[0]
  let nerr = 0
  let m = 1
  while m <= 12
    let tw = 2e-9 + m*3.2e-9 + 1.2e-9
    let ts = -1
    meas tran ts when v(ck4)=$&thr fall=1 td=$&tw
    if ts lt tw
      echo "dmx14: no ck4 falling edge after $&tw"
      quit 1
    end
    let s0 = -1
    let s1 = -1
    let s2 = -1
    let s3 = -1
    meas tran s0 find v(q0) at=$&ts
    meas tran s1 find v(q1) at=$&ts
    meas tran s2 find v(q2) at=$&ts
    meas tran s3 find v(q3) at=$&ts
    if (s0 lt 0) or (s1 lt 0) or (s2 lt 0) or (s3 lt 0)
      echo "dmx14: a sample failed"
      quit 1
    end
    let b = 4*m - 4
    if (s0 gt thr) ne (pat[b] gt 0.5)
      let nerr = nerr + 1
    end
    if (s1 gt thr) ne (pat[b+1] gt 0.5)
      let nerr = nerr + 1
    end
    if (s2 gt thr) ne (pat[b+2] gt 0.5)
      let nerr = nerr + 1
    end
    if (s3 gt thr) ne (pat[b+3] gt 0.5)
      let nerr = nerr + 1
    end
    let m = m + 1
  end
  if $it = 0
    * ---- the centred run: the outputs in reset, function, clock-to-q, current, the drivers' delays
    let rr = vector(4)
    let r0 = -1
    let r1 = -1
    let r2 = -1
    let r3 = -1
    meas tran r0 max v(q0) from=0 to=0.3e-9
    meas tran r1 max v(q1) from=0 to=0.3e-9
    meas tran r2 max v(q2) from=0 to=0.3e-9
    meas tran r3 max v(q3) from=0 to=0.3e-9
    if (r0 lt -0.1) or (r1 lt -0.1) or (r2 lt -0.1) or (r3 lt -0.1)
      echo "dmx14: a reset measure failed"
      quit 1
    end
    let rr[0] = r0
    let rr[1] = r1
    let rr[2] = r2
    let rr[3] = r3
    let dmx14_rst_q_max_mv = vecmax(rr)*1e3
    echo "dmx14_rst_q_max_mv = $&dmx14_rst_q_max_mv"
    let dmx14_errors = nerr
    let dmx14_bits = 48
    echo "dmx14_errors = $&dmx14_errors"
    echo "dmx14_bits = $&dmx14_bits"
    * pins against sources: ck2 rising and falling, d rising and falling
    let tc0 = 2e-9
    let tw = tc0 + 8*1.6e-9 - 100e-12
    let xr = -1
    let xf = -1
    meas tran xr when v(ck2)=$&thr rise=1 td=$&tw
    let tw = tc0 + 8*1.6e-9 + 700e-12
    meas tran xf when v(ck2)=$&thr fall=1 td=$&tw
    if (xr lt 0) or (xf lt 0)
      echo "dmx14: no ck2 edge"
      quit 1
    end
    let dck = 0.5*((xr - (tc0 + 8*1.6e-9)) + (xf - (tc0 + 8*1.6e-9 + 800e-12)))
    * d: bit 5 rises (0 -> 1) and bit 7 falls (1 -> 0) in the pattern (source times for sk0)
    let tsr = tc0 - 460e-12 + 5*800e-12
    let tsf = tc0 - 460e-12 + 7*800e-12
    let tw = tsr - 100e-12
    let yr = -1
    let yf = -1
    meas tran yr when v(d)=$&thr rise=1 td=$&tw
    let tw = tsf - 100e-12
    meas tran yf when v(d)=$&thr fall=1 td=$&tw
    if (yr lt 0) or (yf lt 0)
      echo "dmx14: no d edge"
      quit 1
    end
    let dd = 0.5*((yr - tsr) + (yf - tsf))
    * the delay cell: d to dd at the same two edges
    let tw = yr
    let wr = -1
    meas tran wr when v(xdut.dd)=$&thr rise=1 td=$&tw
    let tw = yf
    let wf = -1
    meas tran wf when v(xdut.dd)=$&thr fall=1 td=$&tw
    if (wr lt yr) or (wf lt yf)
      echo "dmx14: no dd edge"
      quit 1
    end
    let dmx14_dly_rise_ps = (wr - yr)*1e12
    let dmx14_dly_fall_ps = (wf - yf)*1e12
    echo "dmx14_dly_rise_ps = $&dmx14_dly_rise_ps"
    echo "dmx14_dly_fall_ps = $&dmx14_dly_fall_ps"
    set dck = $&dck
    set dd = $&dd
    * clock-to-q: ck4 rising at the pin to each output's next crossing, over words 4 to 11
    let cqm = 0
    let mm = 4
    while mm < 12
      let tw = tc0 + mm*3.2e-9 - 100e-12
      let t4 = -1
      meas tran t4 when v(ck4)=$&thr rise=1 td=$&tw
      if t4 lt tw
        echo "dmx14: no ck4 rising edge"
        quit 1
      end
      let z0 = -1
      let z1 = -1
      let z2 = -1
      let z3 = -1
      meas tran z0 when v(q0)=$&thr cross=1 td=$&t4
      meas tran z1 when v(q1)=$&thr cross=1 td=$&t4
      meas tran z2 when v(q2)=$&thr cross=1 td=$&t4
      meas tran z3 when v(q3)=$&thr cross=1 td=$&t4
      let zz = vector(4)
      let zz[0] = z0 - t4
      let zz[1] = z1 - t4
      let zz[2] = z2 - t4
      let zz[3] = z3 - t4
      * a crossing later than 1.6 ns belongs to a later edge (that output did not change)
      let zv = zz*(zz gt 0)*(zz lt 1.6e-9)
      if vecmax(zv) gt cqm
        let cqm = vecmax(zv)
      end
      let mm = mm + 1
    end
    if cqm le 0
      echo "dmx14: no output changed after ck4 rising"
      quit 1
    end
    let dmx14_ck4_to_q_ps = cqm*1e12
    echo "dmx14_ck4_to_q_ps = $&dmx14_ck4_to_q_ps"
    let idd = -i(vdm)
    let iavg = -1
    meas tran iavg avg idd from=8.4e-9 to=43.6e-9
    if iavg le 0
      echo "dmx14: no supply current"
      quit 1
    end
    let dmx14_idd_ua = iavg*1e6
    let dmx14_power_uw = iavg*v(vdd)[0]*1e6
    echo "dmx14_idd_ua = $&dmx14_idd_ua"
    echo "dmx14_power_uw = $&dmx14_power_uw"
  end
  * ---- bisection: runs 1 to 6 for setup (sk from -100 to 460 ps), 7 to 12 for hold (460 to 1020)
  let lo_s = $lo_s
  let hi_s = $hi_s
  let lo_h = $lo_h
  let hi_h = $hi_h
  let skx = $skv
  if ($it ge 1) and ($it le 6)
    if nerr = 0
      let hi_s = skx
    else
      let lo_s = skx
    end
  end
  if $it ge 7
    if nerr = 0
      let lo_h = skx
    else
      let hi_h = skx
    end
  end
  echo "run $it: sk = $skv s, errors $&nerr"
  set lo_s = $&lo_s
  set hi_s = $&hi_s
  set lo_h = $&lo_h
  set hi_h = $&hi_h
  let itn = $it + 1
  set it = $&itn
  if itn le 6
    let skn = 0.5*(lo_s + hi_s)
  else
    let skn = 0.5*(lo_h + hi_h)
  end
  set skv = $&skn
end
* ---- the window, referred to the pins: d-to-ck2 time = sk + dck - dd
let dck = $dck
let dd = $dd
let hi_s = $hi_s
let lo_h = $lo_h
let dmx14_setup_ps = (hi_s + dck - dd)*1e12
let dmx14_hold_ps = (800e-12 - lo_h - dck + dd)*1e12
let dmx14_window_ps = dmx14_setup_ps + dmx14_hold_ps
echo "dmx14_setup_ps = $&dmx14_setup_ps"
echo "dmx14_hold_ps = $&dmx14_hold_ps"
echo "dmx14_window_ps = $&dmx14_window_ps"
.endc
.end
