#!/bin/bash
# word bench (row word_stage): the CMOS 1:4 stage alone, fed by its CML-to-CMOS converter, with
# the lane's CMOS clock chain.
#
#   signoff sim benches/blocks/cmos.toml word --corner tt
#
# A command bench: signoff gives SIGNOFF_HEADER (models, temperature, corner parameters),
# SIGNOFF_NETLIST (the leaf cells, with the kit's standard cells they use) and SIGNOFF_DIR.
# This script writes its own deck there, runs ngspice once, and measures the result with
# build/cmake/bin/harx-meas (PRBS7 source, word compare, HBT stress). It exits non-zero when
# the simulation fails, reports an error, or any figure is missing.
#
# Stimulus (at the corner's vcc and vdd; every vcc source carries the corner's ripple):
#   data   PRBS7 (seed 1), NBITS bits at 1.25 Gb/s, L1 levels (vcc, vcc - 0.3 V), linear
#          edges of 30 ps 20-80%, each side through 600 ohm (a CML stage's rppd load) into
#          harx_cml2cmos. The bits change LAUNCH_PS after the launch edge (the fall of the
#          1.25 GHz CML clock's i output, after which the CML 1:2 stage's outputs change: one
#          harx_cml_buf and one latch, about 30 ps, circuits/top/harx_demux12.sp).
#   clock  1.25 GHz at L1 levels, linear 50 ps 0-100% edges (30 ps 20-80%), through 600 ohm a
#          side into the clock's own harx_cml2cmos; its in_p rises CK_PHASE_PS = 400 ps after
#          the launch edge (it is the same i output, half a period on: circuits/top/
#          harx_rx_front.sp), so ckc rises 370 ps after the bits change, through the same cell.
#   chain  harx_cml2cmos -> ckc -> harx_cmos_div2 (ck2, 625 MHz) -> harx_cmos_div2 (ck4,
#          312.5 MHz) -> harx_cmos_div2 (fdiv, 156.25 MHz), as in the lane.
#   reset  div_rst_n (rst_n here) low from the start, released at T_RST by an sg13g2_inv_2 (the
#          sequencer's CMOS driver, on vddr) through 1 kohm: the three dividers and the eight
#          stages' RESET_B pins (the DUT's and harx_demux14_load7's) are on it, as in the lane.
# Loads as in the lane: ckc 20 fF of wire (Cwk7 of harx_rx_front); ck2, ck4 and rst_n drive the
# DUT, the seven other 1:4 stages (harx_demux14_load7 of benches/lane/harx_demux14_input.sp,
# calibrated on ck2, ck4 and rst_n against seven harx_demux14_input by benches/blocks/
# dmx14_load.sp; its seven d pins are held low: they load other streams' converters, not this
# one), the next divider, and an estimated 30 fF of wire each; q0..q3 5 fF each (a logic
# flip-flop input and wire); fdiv 10 fF.
# Supplies: the DUT's vdd (vdm), the data converter's vcc and vdd (vccd, vddd), the clock
# converter's vcc (vcck, which also carries the clock source), the clock chain's vdd (vddk:
# the clock converter and the three dividers) and the reset driver's (vddr) are sources of
# their own, so each current below is that part alone.
#
# Figures (over the compare window FROM..TO):
#   errors, bits, phase   harx-meas compare on q0..q3 at the DUT's ck4 FALLING edges (the lane's
#                         convention; the word changes after ck4 rises), q0 the earliest bit
#   c2c_delay_min_ps, c2c_delay_max_ps   data converter: in_p - in_n zero crossing to d at vdd/2
#   ck_delay_ps           the same for the clock converter (ckc rising)
#   div_delay_ps          ckc rising to ck2 at vdd/2 (the first divider, both ck2 edges, mean)
#   ck4_to_q_ps           DUT: ck4 rising at its pin to the last q0..q3 crossing
#   early_ps, late_ps, sample_margin_ps   the first level's sampling: ck2's edges at the DUT's
#                         ck2 pin against the transitions of dd (the flip-flops' D pins, after the
#                         delay cell): early = least time since the last transition, late = least
#                         time to the next, the margin the smaller (the cells' setup and hold
#                         come out of it; benches/blocks/dmx14.sp measures them)
#   demux14_idd_ua, demux14_power_uw     the DUT from vdm
#   c2c_icc_ua, c2c_idd_ua, c2c_power_uw the data converter from vccd and vddd
#   clk_idd_ua            the clock converter's vdd and the three dividers (vddk)
#   clk_icc_ua            the clock converter's vcc
#   vce_margin_v          least BVCEO - Vce of every HBT (harx-meas vce)
#   rst_q_max_mv          the DUT's highest q0..q3 while rst_n is low (0 .. T_RST)
#   rst_first_ps          rst_n crossing vdd/2 to the ckc rising edge that makes ck2's first rise
#   start_ok              1 if ck2's, ck4's and fdiv's first rises come one divider delay
#                         (under 400 ps) after that ckc edge, ck2's and ck4's first rises
#   phase_expected        the compare's phase that this start gives: the first ckc edge E1
#                         after the release takes bit k1 (the bit whose CML input changed
#                         LAUNCH_PS before the launch edge that E1's CML clock edge follows,
#                         CK_PHASE_PS - LAUNCH_PS before it); the word that ck4 rises on at
#                         ck2's (2m+1)-th rising edge holds bits k1 + 4(m-1) .. k1 + 4m - 1,
#                         q0 the earliest, and is read at the next ck4 falling edge; the phase
#                         is q0's bit at the first ck4 falling edge after FROM, mod 127
#   phase_ok              1 if the compare's phase is phase_expected
#
# FIGURES (this script, signoff sim signoff/harx.toml word --corner C, from the schematic, at
# the 20 ps largest step; docs/notes/cmos-word-bench-runtime.md):
#                          tt          ss          ff
#   errors / bits          0 / 160     0 / 160     0 / 160
#   phase / expected       14 / 14     14 / 14     14 / 14      (phase_ok = 1 at all three)
#   rst_first_ps           619         532         685 ps       (rst_n at vdd/2 to E1)
#   rst_q_max_mv           6.0e-5      6.3e-4      4.7e-5 mV    (q0..q3 while rst_n is low)
#   start_ok               1           1           1
#   demux14 vdd            157 uA      146 uA      170 uA       (188 / 166 / 215 uW)
#   c2c delay min..max     140..159    194..206    104..123 ps  (stream converter)
#   ck_delay (ckc rising)  194         260         148 ps       (clock converter)
#   div_delay (ckc->ck2)   209         288         154 ps
#   early / late           439 / 347   457 / 319   422 / 367 ps (ck2 pin against dd)
#   ck4 rising -> q        316         439         228 ps
#   c2c vcc / vdd          124 / 87    119 / 68    139 / 120 uA (414 / 362 / 515 uW)
#   clock chain vdd        373         332         430 uA       (converter and 3 dividers)
#   vce_margin_v           0.33        0.42        0.26 V
# (A first ss run printed early/late with a formula that wrapped a ck2 phase past one UI, as
# -344 / 1117 ps; the phase-safe formula below gives the ss pair above, rerun.)
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
ROOT=$(pwd)
MEAS="$ROOT/build/cmake/bin/harx-meas"
[ -x "$MEAS" ] || { echo "word.sh: $MEAS is missing (make tools)" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "word.sh: ngspice is not installed" >&2; exit 1; }
D="$SIGNOFF_DIR"
mkdir -p "$D"

NBITS=190          # sent bits: 16 ns settle, then 40 words (160 bits) compared
UI=800e-12         # 1.25 Gb/s
T0=2e-9            # first bit starts here
LAUNCH_PS=30       # the 1:2 outputs change this long after the launch edge
CK_PHASE_PS=${WORD_CK_PHASE_PS:-400}   # clock converter's in_p rising, after the launch edge
FROM=16e-9         # compare window: after the dividers and converters have settled
TO=144e-9          # 40 ck4 periods
TSTOP=148e-9
T_RST=3e-9         # rst_n released (the driver's input edge), early in the run
THR=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')

# ---- ngspice: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread, the
# kit's compiled models), runs the deck and checks its log
source "$ROOT/benches/lib/ngspice_run.sh"

# ---- PRBS7 source: open-circuit -0.15 V +/- 0.15 V, stacked on vcc by E sources below
"$MEAS" prbs7 --bits "$NBITS" --seed 1 --ui "$UI" --t0 "$T0" --rise 30e-12 --vod 0.6 --vcm -0.15 \
  --out "$D/prbs7.inc" --bits-out "$D/bits.txt" > "$D/prbs7.log"

# source times of the sent transitions (bit boundaries where the bit changes) in the window
TRANS=$(awk -v t0="$T0" -v ui="$UI" -v from="$FROM" -v to="$TO" '{
  n = 0
  for (k = 2; k <= length($0); k++)
    if (substr($0, k, 1) != substr($0, k - 1, 1)) {
      t = t0 + (k - 1) * ui
      if (t > from && t < to - 2 * ui && n < 40) { printf "%s%.6e", (n ? " " : ""), t; n++ }
    }
}' "$D/bits.txt")
[ -n "$TRANS" ] || { echo "word.sh: no transitions in the window" >&2; exit 1; }

# ---- the deck
cat > "$D/word.sp" <<EOF
* word bench: harx_demux14 fed by harx_cml2cmos, with the lane's CMOS clock chain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lane/harx_demux14_input.sp
.include $D/prbs7.inc
.param launch={${LAUNCH_PS}e-12} phase={${CK_PHASE_PS}e-12} ui=$UI t0=$T0
* ---- supplies: every vcc with the corner's ripple; the measured parts on sources of their own
vcc  vcc  0 sin({vcc} {ripple_vpp/2} {ripple_hz})
vccd vccd 0 sin({vcc} {ripple_vpp/2} {ripple_hz})
vcck vcck 0 sin({vcc} {ripple_vpp/2} {ripple_hz})
vdd  vdd  0 {vdd}
vddd vddd 0 {vdd}
vddk vddk 0 {vdd}
vdm  vdm  0 {vdd}
vddr vddr 0 {vdd}
* ---- reset: the sequencer's CMOS driver through 1 kohm, released at T_RST
vrs rs 0 pwl(0 {vdd} {$T_RST-25e-12} {vdd} {$T_RST+25e-12} 0)
xrd rd rs vddr 0 sg13g2_inv_2
rrs rd rst_n 1k
* ---- data: PRBS7 at L1 through 600 ohm a side (the CML stage's rppd load)
esp sp vcc drv_p 0 1
esn sn vcc drv_n 0 1
rsp sp din_p 600
rsn sn din_n 600
* ---- 1.25 GHz CML clock at L1 through 600 ohm a side; in_p's edge midpoints at
*      t0 - launch + phase + k*ui (50 ps 0-100% linear ramps: 30 ps 20-80%)
vckp ckp_s vcck pulse(-0.3 0 {t0 - launch + phase - 25e-12} 50p 50p 350p 800p)
vckn ckn_s vcck pulse(0 -0.3 {t0 - launch + phase - 25e-12} 50p 50p 350p 800p)
rckp ckp_s ck_p 600
rckn ckn_s ck_n 600
* ---- the clock's converter and the divider chain
xcc ck_p ck_n ckc vcck vddk 0 harx_cml2cmos
xd2 ckc rst_n ck2 ck2b vddk 0 harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vddk 0 harx_cmos_div2
xdf ck4 rst_n fdiv fdivb vddk 0 harx_cmos_div2
* ---- the data's converter and the DUT
xcd din_p din_n d vccd vddd 0 harx_cml2cmos
xdut d ck2 ck4 rst_n q0 q1 q2 q3 vdm 0 harx_demux14
* ---- loads: the other seven 1:4 stages (their d pins held low)
xl7 0 0 0 0 0 0 0 ck2 ck4 rst_n vdd 0 harx_demux14_load7
* estimated wire load: ckc to the first divider (Cwk7 of harx_rx_front)
cwk ckc 0 20f
* estimated wire load: ck2 and ck4 run to eight 1:4 stages and the next divider
cw2 ck2 0 30f
cw4 ck4 0 30f
* estimated wire load: fdiv to the logic; q0..q3 to the gearbox flip-flops
cwf fdiv 0 10f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
* largest step 20 ps: against 10 ps every delay and margin here moves by at most 3.7 ps (1.3 %),
* every current by at most 0.5 %, errors, bits and phase not at all, at tt, ss and ff, for 23 to
* 47 % less CPU (docs/notes/cmos-word-bench-runtime.md)
.tran 20p $TSTOP
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
run
* ---- the sampled waveforms, for harx-meas compare
wrdata $D/word.txt v(ck4) v(q0) v(q1) v(q2) v(q3)
* ---- supply currents and power over the compare window
let idm = -i(vdm)
let iccd = -i(vccd)
let iddd = -i(vddd)
let iddk = -i(vddk)
let icck = -i(vcck)
let pcd = -v(vccd)*i(vccd) - v(vddd)*i(vddd)
let ia = -1
let ib = -1
let ic = -1
let id = -1
let ie = -1
let ig = -1
meas tran ia avg idm from=$FROM to=$TO
meas tran ib avg iccd from=$FROM to=$TO
meas tran ic avg iddd from=$FROM to=$TO
meas tran id avg iddk from=$FROM to=$TO
meas tran ie avg pcd from=$FROM to=$TO
meas tran ig avg icck from=$FROM to=$TO
if (ia le 0) or (ib le 0) or (ic le 0) or (id le 0) or (ie le 0) or (ig le 0)
  echo "word: a supply measure failed"
  quit 1
end
let demux14_idd_ua = ia*1e6
let demux14_power_uw = ia*v(vdm)[0]*1e6
let c2c_icc_ua = ib*1e6
let c2c_idd_ua = ic*1e6
let c2c_power_uw = ie*1e6
let clk_idd_ua = id*1e6
let clk_icc_ua = ig*1e6
echo "demux14_idd_ua = \$&demux14_idd_ua"
echo "demux14_power_uw = \$&demux14_power_uw"
echo "c2c_icc_ua = \$&c2c_icc_ua"
echo "c2c_idd_ua = \$&c2c_idd_ua"
echo "c2c_power_uw = \$&c2c_power_uw"
echo "clk_idd_ua = \$&clk_idd_ua"
echo "clk_icc_ua = \$&clk_icc_ua"
* ---- data converter delay: differential input zero crossing to d at vdd/2, every transition;
*      dd (the flip-flops' D pins inside the DUT) against the sources, for the margins
let vdi = v(din_p) - v(din_n)
compose tsrc values $TRANS
let ntr = length(tsrc)
let cdl = vector(ntr)
let dly = vector(ntr)
let k = 0
while k < ntr
  let tw = tsrc[k] - 100e-12
  let tx = -1
  let ty = -1
  let tz = -1
  meas tran tx when vdi=0 cross=1 td=\$&tw
  meas tran ty when v(d)=$THR cross=1 td=\$&tx
  meas tran tz when v(xdut.dd)=$THR cross=1 td=\$&tw
  if (tx lt tw) or (ty lt tx) or (tz lt tw)
    echo "word: a d transition is missing after \$&tw"
    quit 1
  end
  let cdl[k] = ty - tx
  let dly[k] = tz - tsrc[k]
  let k = k + 1
end
let c2c_delay_min_ps = vecmin(cdl)*1e12
let c2c_delay_max_ps = vecmax(cdl)*1e12
echo "c2c_delay_min_ps = \$&c2c_delay_min_ps"
echo "c2c_delay_max_ps = \$&c2c_delay_max_ps"
let dmin = vecmin(dly)
let dmax = vecmax(dly)
* ---- clock converter and first divider: 16 ckc rising edges in the window
let vci = v(ck_p) - v(ck_n)
let ckd = vector(16)
let dvd = vector(16)
let offr = vector(16)
let offf = vector(16)
let j = 0
while j < 16
  let tw = $FROM + j*1.6e-9
  let ta = -1
  let tb = -1
  let tr = -1
  let tf = -1
  meas tran ta when vci=0 rise=1 td=\$&tw
  meas tran tb when v(ckc)=$THR rise=1 td=\$&ta
  meas tran tr when v(ck2)=$THR rise=1 td=\$&tw
  meas tran tf when v(ck2)=$THR fall=1 td=\$&tw
  if (ta lt tw) or (tb lt ta) or (tr lt tw) or (tf lt tw)
    echo "word: a clock edge is missing after \$&tw"
    quit 1
  end
  let ckd[j] = tb - ta
  let offr[j] = (tr - $T0) - floor((tr - $T0)/$UI)*$UI
  let offf[j] = (tf - $T0) - floor((tf - $T0)/$UI)*$UI
  * the ckc rising edge that made this ck2 edge: the last one before it
  let tc = -1
  let tcw = tr - 700e-12
  meas tran tc when v(ckc)=$THR rise=1 td=\$&tcw
  if (tc lt tcw) or (tc gt tr)
    echo "word: no ckc edge before ck2 at \$&tr"
    quit 1
  end
  let dvd[j] = tr - tc
  let j = j + 1
end
let ck_delay_ps = mean(ckd)*1e12
let div_delay_ps = mean(dvd)*1e12
echo "ck_delay_ps = \$&ck_delay_ps"
echo "div_delay_ps = \$&div_delay_ps"
* phase of each ck2 edge after the mean dd transition instant, within the bit (0 .. UI)
let dmean = mean(dly)
let phr = (offr - dmean) - floor((offr - dmean)/$UI)*$UI
let phf = (offf - dmean) - floor((offf - dmean)/$UI)*$UI
let phmin = vecmin(phr)
let phmax = vecmax(phr)
if vecmin(phf) lt phmin
  let phmin = vecmin(phf)
end
if vecmax(phf) gt phmax
  let phmax = vecmax(phf)
end
let early_ps = (phmin - (dmax - dmean))*1e12
let late_ps = ($UI - phmax + (dmin - dmean))*1e12
echo "early_ps = \$&early_ps"
echo "late_ps = \$&late_ps"
let sample_margin_ps = early_ps
if late_ps lt early_ps
  let sample_margin_ps = late_ps
end
echo "sample_margin_ps = \$&sample_margin_ps"
* ---- DUT clock-to-q: ck4 rising at the pin to each output's next crossing (within 1.6 ns:
*      an output that does not change has no crossing there), 16 ck4 periods
let cqm = 0
let j = 0
while j < 16
  let tw = $FROM + j*3.2e-9
  let t4 = -1
  meas tran t4 when v(ck4)=$THR rise=1 td=\$&tw
  if t4 lt tw
    echo "word: no ck4 rising edge after \$&tw"
    quit 1
  end
  let z0 = -1
  let z1 = -1
  let z2 = -1
  let z3 = -1
  meas tran z0 when v(q0)=$THR cross=1 td=\$&t4
  meas tran z1 when v(q1)=$THR cross=1 td=\$&t4
  meas tran z2 when v(q2)=$THR cross=1 td=\$&t4
  meas tran z3 when v(q3)=$THR cross=1 td=\$&t4
  let zz = vector(4)
  let zz[0] = z0 - t4
  let zz[1] = z1 - t4
  let zz[2] = z2 - t4
  let zz[3] = z3 - t4
  let zv = zz*(zz gt 0)*(zz lt 1.6e-9)
  if vecmax(zv) gt cqm
    let cqm = vecmax(zv)
  end
  let j = j + 1
end
if cqm le 0
  echo "word: no output changed after ck4 rising"
  quit 1
end
let ck4_to_q_ps = cqm*1e12
echo "ck4_to_q_ps = \$&ck4_to_q_ps"
* ---- reset: the DUT's outputs while rst_n is low, the chain's start, the word phase it gives
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
meas tran r0 max v(q0) from=0 to=$T_RST
meas tran r1 max v(q1) from=0 to=$T_RST
meas tran r2 max v(q2) from=0 to=$T_RST
meas tran r3 max v(q3) from=0 to=$T_RST
if (r0 lt -0.1) or (r1 lt -0.1) or (r2 lt -0.1) or (r3 lt -0.1)
  echo "word: a reset measure failed"
  quit 1
end
let rq = vector(4)
let rq[0] = r0
let rq[1] = r1
let rq[2] = r2
let rq[3] = r3
let rst_q_max_mv = vecmax(rq)*1e3
echo "rst_q_max_mv = \$&rst_q_max_mv"
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
let s5 = -1
let s6 = -1
meas tran s1 when v(rst_n)=$THR rise=1
meas tran s2 when v(ck2)=$THR rise=1
meas tran s3 when v(ck4)=$THR rise=1
meas tran s4 when v(fdiv)=$THR rise=1
let tw = s2 - 700e-12
meas tran s5 when v(ckc)=$THR rise=1 td=\$&tw
let tw = s5 - 400e-12
meas tran s6 when vci=0 rise=1 td=\$&tw
if (s1 lt $T_RST) or (s2 lt s1) or (s3 lt s2) or (s4 lt s3) or (s5 lt s1) or (s5 gt s2) or (s6 gt s5)
  echo "word: the chain did not start after the release"
  quit 1
end
let rst_first_ps = (s5 - s1)*1e12
echo "rst_first_ps = \$&rst_first_ps"
let start_ok = ((s2 - s5) lt 400e-12) and ((s3 - s2) lt 400e-12) and ((s4 - s3) lt 400e-12)
echo "start_ok = \$&start_ok"
* E1's CML clock edge rose CK_PHASE_PS - LAUNCH_PS into bit k1 (bit k over t0 + k*ui at the source)
let k1 = floor((s6 - $T0 - (${CK_PHASE_PS} - ${LAUNCH_PS})*1e-12)/$UI + 0.5)
* the first ck4 falling edge after FROM, and the ck2 rising edge (J) that made it
let tf = -1
let tj = -1
meas tran tf when v(ck4)=$THR fall=1 td=$FROM
let tw = tf - 700e-12
meas tran tj when v(ck2)=$THR rise=1 td=\$&tw
if (tf lt $FROM) or (tj lt tw) or (tj gt tf)
  echo "word: no ck4 falling edge after the window's start"
  quit 1
end
let jj = 1 + floor((tj - s2)/1.6e-9 + 0.5)
let mm = (jj - 2)/2
let px = k1 + 4*(mm - 1)
let phase_expected = px - 127*floor(px/127)
echo "phase_expected = \$&phase_expected"
* ---- worst Vce of every HBT over the compare window
.include $D/vce.inc
quit 0
.endc
.end
EOF

# ---- HBT stress script (every HBT of the deck, from its hierarchy)
"$MEAS" hbt-list --deck "$D/word.sp" --include "$SIGNOFF_NETLIST" --out "$D/hbts.txt" > "$D/hbt-list.log"
"$MEAS" vce-script --list "$D/hbts.txt" --from "$FROM" --to "$TO" --out "$D/vce.inc" \
  --result "$D/hbt_vce.txt" > "$D/vce-script.log"

# ---- run
# (benches/lib/ngspice_run.sh: a failed run, an error in the log, any singular matrix, an
# analysis that did not finish or no word.txt fails the bench; the deck has no KLU)
cd "$D"
ngspice_run --name word.sh --osdi "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi" --any-singular \
  --output word.txt "$D" word.sp word.log || exit 1
FIGS="demux14_idd_ua demux14_power_uw c2c_icc_ua c2c_idd_ua c2c_power_uw clk_idd_ua clk_icc_ua
      c2c_delay_min_ps c2c_delay_max_ps ck_delay_ps div_delay_ps early_ps late_ps
      sample_margin_ps ck4_to_q_ps rst_q_max_mv rst_first_ps start_ok phase_expected"
for f in $FIGS; do
  grep -q -E "^$f = -?[0-9]" word.log || { echo "word.sh: figure $f is missing, see $D/word.log" >&2; exit 1; }
done
grep -E "^[a-z0-9_]+ = " word.log
# ---- the compare: q0..q3 at the DUT's ck4 falling edges, q0 the earliest bit of a word
"$MEAS" compare --ref bits.txt --table word.txt --clock 'v(ck4)' --edge fall \
  --cols 'v(q0),v(q1),v(q2),v(q3)' --stride 1 --threshold "$THR" --from "$FROM" --to "$TO" \
  --period 127 > compare.txt
cat compare.txt
# ---- the phase the reset gives against the compare's
awk 'FILENAME == "compare.txt" && $1 == "phase" { c = $3 }
  FILENAME == "word.log" && $1 == "phase_expected" { e = $3 }
  END { if (c == "" || e == "") exit 1; printf "phase_ok = %d\n", (c + 0 == e + 0) }' \
  compare.txt word.log
"$MEAS" vce --list hbt_vce.txt | grep -v '^#'
