* harx_ring tuning sweep: 8 bands x vfine 0.7 / 1.2 / 1.7 V at one corner
*
* The loads of benches/blocks/ring.sp (benches/blocks/ring_loads.sp). For each setting a
* 5 ns transient from the DC point (1 ps steps, 2 ps at most); the frequency from the
* rising zero crossings of v(i_p) - v(i_n) over 3.5 to 5 ns (the ring is at full swing by 2.6 ns at ss), the swing of i_p over the same
* window. Each row goes to tune.txt (band, vfine, GHz, mV); the post script
* benches/blocks/ring_sweep_post.sh prints the coverage and Kvco (harx-meas)
* (ring_low_ghz, ring_high_ghz), as the model's rows ring_low / ring_high define it.
.param vf=1.2 band=0 dvcc=0
.include benches/blocks/ring_loads.sp
* ring_en high (run) from a CMOS driver: 1.2 V through the 1 kohm of ring_loads.sp
vren rens 0 {vdd}
.control
set num_threads=1
option reltol=1e-4
setplot const
let kb = 0
let kv = 0
let vfv = 0
let nbad = 0
echo "# band vfine freq_ghz i_swing_mv" > tune.txt
while kb < 8
  let const.kv = 0
  while const.kv < 3
    let const.vfv = 0.7 + 0.5*const.kv
    let bq = const.kb
    let vq = const.vfv
    alterparam band = $&bq
    alterparam vf = $&vq
    reset
    tran 1p 5n 0 2p
    let di = v(i_p)-v(i_n)
    let t1 = 0
    let t2 = 0
    let tl = 0
    let ipmax = 0
    let ipmin = 0
    meas tran t1 when di=0 rise=1 from=3.5n
    meas tran t2 when di=0 rise=2 from=3.5n
    meas tran tl when di=0 rise=last from=3.5n
    meas tran ipmax max v(i_p) from=3.5n to=5n
    meas tran ipmin min v(i_p) from=3.5n to=5n
    let ok = (t1 gt 3.5e-9)*(t2 gt t1)*(tl gt t2)*((ipmax-ipmin) gt 0.05)
    let bb = const.kb
    let vv = const.vfv
    if ok gt 0.5
      let ncyc = floor((tl - t1)/(t2 - t1) + 0.5)
      let fg = ncyc/(tl - t1)*1e-9
      let sw = (ipmax-ipmin)*1e3
      echo "$&bb $&vv $&fg $&sw" >> tune.txt
    else
      echo "$&bb $&vv 0 0" >> tune.txt
      let const.nbad = const.nbad + 1
    end
    let const.kv = const.kv + 1
  end
  let const.kb = const.kb + 1
end
let nb = const.nbad
echo "sweep_failed_points = $&nb"
.endc
.end
