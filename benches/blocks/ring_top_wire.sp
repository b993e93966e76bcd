* harx_ring top-band bench: room for the extraction. The ring at its fastest setting (band 7,
* vfine 1.7 V) with the loads of benches/blocks/ring_loads.sp, twice: with its estimated wire
* loads as drawn in the schematic, and with every estimated wire capacitance inside the ring
* doubled (harx_ring's Cwo, 10 fF on each stage output, to 20 fF; harx_cml_buf's Cwa, 3 fF on
* each of the three buffers' collector nodes, to 6 fF), by `alter` on the instances, so that the
* netlist itself is the one the other benches run. The row it stands for is the drawn ring's
* ring_top (at least 5.5 GHz at its fastest setting, extracted); the review asks for it at ss
* with the wire loads doubled before the ring is drawn.
* Each run 5 ns from the DC point (1 ps steps, 2 ps at most); f from the rising zero crossings of
* v(i_p) - v(i_n) over 3.5 to 5 ns, swing the single-ended peak-to-peak of i_p there.
*   f_top_ghz, i_swing_top_mv            the estimated wire loads
*   f_top_wire2_ghz, i_swing_top_wire2_mv  every estimated wire load inside the ring doubled
.param vf=1.7 band=7 dvcc=0
.include benches/blocks/ring_loads.sp
* ring_en high (run) from a CMOS driver: 1.2 V through the 1 kohm of ring_loads.sp
vren rens 0 {vdd}
.control
set num_threads=1
option reltol=1e-4
setplot const
let k = 0
let fa = 0
let fb = 0
let sa = 0
let sb = 0
let nbad = 0
while k < 2
  if const.k gt 0.5
    alter c.xring.cwo1p capacitance=20f
    alter c.xring.cwo1n capacitance=20f
    alter c.xring.cwo2p capacitance=20f
    alter c.xring.cwo2n capacitance=20f
    alter c.xring.cwo3p capacitance=20f
    alter c.xring.cwo3n capacitance=20f
    alter c.xring.cwo4p capacitance=20f
    alter c.xring.cwo4n capacitance=20f
    alter c.xring.xb1.cwa1 capacitance=6f
    alter c.xring.xb1.cwa2 capacitance=6f
    alter c.xring.xb3.cwa1 capacitance=6f
    alter c.xring.xb3.cwa2 capacitance=6f
    alter c.xring.xb4.cwa1 capacitance=6f
    alter c.xring.xb4.cwa2 capacitance=6f
  end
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
  let fg = 0
  let sw = 0
  if ok gt 0.5
    let ncyc = floor((tl - t1)/(t2 - t1) + 0.5)
    let fg = ncyc/(tl - t1)*1e-9
    let sw = (ipmax-ipmin)*1e3
  else
    let const.nbad = const.nbad + 1
  end
  if const.k lt 0.5
    let const.fa = fg
    let const.sa = sw
  else
    let const.fb = fg
    let const.sb = sw
  end
  let const.k = const.k + 1
end
* the doubled loads must be in place: read back one of each kind
let cwo_now = @c.xring.cwo3n[capacitance]
let cwa_now = @c.xring.xb4.cwa2[capacitance]
let okw = (abs(cwo_now - 20e-15) lt 1e-18)*(abs(cwa_now - 6e-15) lt 1e-18)
let f_top_ghz = const.fa
let f_top_wire2_ghz = const.fb
let i_swing_top_mv = const.sa
let i_swing_top_wire2_mv = const.sb
if const.nbad lt 0.5
  if okw gt 0.5
    echo "f_top_ghz = $&f_top_ghz"
    echo "i_swing_top_mv = $&i_swing_top_mv"
    echo "f_top_wire2_ghz = $&f_top_wire2_ghz"
    echo "i_swing_top_wire2_mv = $&i_swing_top_wire2_mv"
  else
    echo "ring_top_wire: the doubled wire loads are not in place"
    quit 1
  end
else
  echo "ring_top_wire: a run did not oscillate or a measure failed"
  quit 1
end
.endc
.end
