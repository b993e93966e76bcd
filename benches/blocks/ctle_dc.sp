* harx_ctle: static transfer of each stage and its 1 dB compression, loaded as in the lane
*
* Source: the bench driver, 50 ohm a side from a source whose open-circuit common mode is
* vcc - 0.4 V, its open-circuit differential vid swept from -1.6 to +1.6 V in 2 mV steps (the
* lane's driver is vid = +-0.8 V, 800 mVppd into a matched load), through the channel (harx_channel:
* its DC resistance, the loss of long runs) into harx_rx_term at the pads.
* Chain: pads -> x1 -> x2 (harx_ctle) -> the PD's three data pairs (ctle_pdload), as in
* benches/blocks/ctle_eye.sp. A static (DC) sweep: C_E is open, so each stage is degenerated
* by R_E; above the zero (C_E shorting the emitters) the pair compresses at smaller inputs,
* which this deck does not measure.
* Stage k's transfer: vin = its differential input, vout = its differential output.
* Figures (k = 1 for the first stage, 2 for the second):
*   ctle_dc_gain_db, ctle2_dc_gain_db   small-signal gain at balance (slope over +-2 mV of vin)
*   ctle_p1db_mv, ctle2_p1db_mv         the input (differential, mV) where vout falls 1 dB below
*                                       the small-signal gain times vin: the smaller magnitude of
*                                       the two signs (ctle2_p1db_mv only where the first
*                                       stage's output reaches it; a line says when it does not)
*   ctle2_comp_max_db                   the second stage's deepest compression over the sweep
*   ctle_pad_dc_mv                      the pads' differential at the lane's driver level (vid =
*                                       +0.8 V, a long run of ones: the DC level the channel
*                                       delivers)
*   ctle_comp_at_pad_db                 the first stage's compression at that level (dB, <= 0)
*   ctle2_comp_at_in_db                 the second stage's at the level it then receives
*   ctle_out_dc_mv                      the second stage's differential output at that level
* Every measure is checked; a missing one stops the deck with exit code 1.
.include channel/harx_channel.sp
.include benches/blocks/ctle_pdload.sp
vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}
xb vbn vcc vdd 0 harx_bias
* ---- bench driver: vid is the open-circuit differential, split half a side
vid vid 0 dc 0
vcmp spc 0 {vcc-0.4}
vcmn snc 0 {vcc-0.4}
ep sp spc vid 0 0.5
en sn snc vid 0 -0.5
rsp sp dp 50
rsn sn dn 50
xch dp dn pad_p pad_n 0 harx_channel
xt pad_p pad_n vcc 0 harx_rx_term
x1 pad_p pad_n o1p o1n vbn vcc 0 harx_ctle
x2 o1p o1n o2p o2n vbn vcc 0 harx_ctle
xl o2p o2n vbn vcc 0 ctle_pdload
.control
set num_threads=1
dc vid -1.6 1.6 2m
let vi1 = v(pad_p) - v(pad_n)
let vo1 = v(o1p) - v(o1n)
let vo2 = v(o2p) - v(o2n)
let n = length(vi1)
let c = (n - 1)/2
if (n lt 101) or (abs(vi1[c]) gt 1e-6)
  echo "ctle_dc: the sweep is not centred on balance"
  quit 1
end
* ---- small-signal gains at balance: +-1 point (+-2 mV of drive) about the centre
let g1 = (vo1[c+1] - vo1[c-1])/(vi1[c+1] - vi1[c-1])
let g2 = (vo2[c+1] - vo2[c-1])/(vo1[c+1] - vo1[c-1])
if (g1 le 0) or (g2 le 0)
  echo "ctle_dc: a stage inverts or has no gain"
  quit 1
end
let ctle_dc_gain_db = db(g1)
let ctle2_dc_gain_db = db(g2)
echo "ctle_dc_gain_db = $&ctle_dc_gain_db"
echo "ctle2_dc_gain_db = $&ctle2_dc_gain_db"
* ---- 1 dB compression: walk out from balance on each side until vout < g vin / 10^(1/20);
*      the second stage's input is the first stage's limited output, which may stay below the
*      second stage's 1 dB point: its deepest compression over the sweep is printed as well
let lim = 10^(-1/20)
let p1 = -1
let p2 = -1
let cmax2 = 1
let sg = 1
while sg > -2
  let j = c + sg
  let q1 = -1
  let q2 = -1
  while (j gt 0) and (j lt n - 1)
    if (q1 lt 0) and (vo1[j]/(g1*vi1[j]) lt lim)
      let q1 = abs(vi1[j])
    end
    let r2 = vo2[j]/(g2*vo1[j])
    if r2 lt cmax2
      let cmax2 = r2
    end
    if (q2 lt 0) and (r2 lt lim)
      let q2 = abs(vo1[j])
    end
    let j = j + sg
  end
  if q1 lt 0
    echo "ctle_dc: the first stage does not compress by 1 dB inside the sweep"
    quit 1
  end
  if (p1 lt 0) or (q1 lt p1)
    let p1 = q1
  end
  if (q2 gt 0) and ((p2 lt 0) or (q2 lt p2))
    let p2 = q2
  end
  let sg = sg - 2
end
if (cmax2 le 0) or (cmax2 gt 1)
  echo "ctle_dc: the second stage's compression could not be read"
  quit 1
end
let ctle_p1db_mv = p1*1e3
echo "ctle_p1db_mv = $&ctle_p1db_mv"
let ctle2_comp_max_db = db(cmax2)
echo "ctle2_comp_max_db = $&ctle2_comp_max_db"
if p2 gt 0
  let ctle2_p1db_mv = p2*1e3
  echo "ctle2_p1db_mv = $&ctle2_p1db_mv"
else
  echo "ctle_dc: the second stage's input stays below its 1 dB point over the sweep"
end
* ---- at the lane's driver level, vid = +0.8 V (800 mVppd into a matched load): a long run
let je = c + 400
if abs(v(vid)[je] - 0.8) gt 1e-6
  echo "ctle_dc: the sweep's step is not 2 mV"
  quit 1
end
let ctle_pad_dc_mv = vi1[je]*1e3
let ctle_comp_at_pad_db = db(vo1[je]/(g1*vi1[je]))
let ctle2_comp_at_in_db = db(vo2[je]/(g2*vo1[je]))
let ctle_out_dc_mv = vo2[je]*1e3
echo "ctle_pad_dc_mv = $&ctle_pad_dc_mv"
echo "ctle_comp_at_pad_db = $&ctle_comp_at_pad_db"
echo "ctle2_comp_at_in_db = $&ctle2_comp_at_in_db"
echo "ctle_out_dc_mv = $&ctle_out_dc_mv"
.endc
.end
