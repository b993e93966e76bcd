* harx_ring supply pushing: frequency at vcc - 0.125, vcc, vcc + 0.125 V (every block's vcc:
* ring, buffers, loads and harx_bias), band 4 (the band nearest 5 GHz at vfine 1.2 V at tt, ring_sweep: 5.22 GHz),
* vfine 1.2 V. Each run 5 ns from the DC point; frequency from the rising zero crossings of
* v(i_p) - v(i_n) over 3 to 5 ns (interpolated crossings, about 10 periods).
*   f_lo_ghz, f_mid_ghz, f_hi_ghz; pushing_mhz_per_v = (f_hi - f_lo) / 0.25 V
.param vf=1.2 band=4 dvcc=0
.include benches/blocks/ring_loads.sp
* ring_en high (run) from a CMOS driver: 1.2 V through the 1 kohm of ring_loads.sp
vren rens 0 {vdd}
.control
set num_threads=1
option reltol=1e-5
setplot const
let k = 0
let fl = 0
let fm = 0
let fh = 0
let nbad = 0
while k < 3
  let vq = 0.125*(const.k - 1)
  alterparam dvcc = $&vq
  reset
  tran 1p 5n 0 2p
  let di = v(i_p)-v(i_n)
  let t1 = 0
  let t2 = 0
  let tl = 0
  meas tran t1 when di=0 rise=1 from=3n
  meas tran t2 when di=0 rise=2 from=3n
  meas tran tl when di=0 rise=last from=3n
  let ok = (t1 gt 3e-9)*(t2 gt t1)*(tl gt t2)
  let fg = 0
  if ok gt 0.5
    let ncyc = floor((tl - t1)/(t2 - t1) + 0.5)
    let fg = ncyc/(tl - t1)*1e-9
  else
    let const.nbad = const.nbad + 1
  end
  if const.k lt 0.5
    let const.fl = fg
  end
  if const.k eq 1
    let const.fm = fg
  end
  if const.k gt 1.5
    let const.fh = fg
  end
  let const.k = const.k + 1
end
let f_lo_ghz = const.fl
let f_mid_ghz = const.fm
let f_hi_ghz = const.fh
let pushing_mhz_per_v = (const.fh - const.fl)/0.25*1e3
if const.nbad lt 0.5
  echo "f_lo_ghz = $&f_lo_ghz"
  echo "f_mid_ghz = $&f_mid_ghz"
  echo "f_hi_ghz = $&f_hi_ghz"
  echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
else
  echo "pushing: a run did not oscillate or a measure failed"
end
.endc
.end
