#!/usr/bin/env bash
# decap bench: the die's vcc and vdd ripple behind the package, with and without on-die
# decoupling, from the slice's own supply currents (its blocks on transistors).
#
#   signoff sim benches/blocks/cmos.toml decap --corner tt           (cases: none, mos300)
#   signoff sim benches/blocks/cmos.toml decap_damped --corner tt    (case mos300d)
# (bash benches/blocks/decap.sh CASE ...: the cases as arguments, or DECAP_CASES)
#
# A command bench: signoff gives SIGNOFF_HEADER, SIGNOFF_NETLIST (the cells), SIGNOFF_VDD and
# SIGNOFF_DIR. The script writes one deck a case (the same die, the same stimulus; only the
# decoupling differs), runs them one after another, and exits non-zero when a run fails,
# reports an error or leaves a figure unset.
#
# The die (what draws the supply currents). vdd: every CMOS block of the slice on vdd:
# harx_bias's core, nine harx_cml2cmos (eight streams and the clock), the three
# harx_cmos_div2 and all eight harx_demux14 (the lane carries one and a load of seven; here
# all eight switch). vcc: harx_bias, the nine converters' level shifts, and the slice's 600
# unit tails (60 mA) under L1 pairs whose bases are on the die's vcc - 0.15 V: the CML
# current, which is constant to first order (every CML gate steers its tail; the pairs'
# switching is not simulated here).
# Stimulus: the board supplies of benches/lib/harx_supplies.sp (the corner's 25 mVpp of
# 10 MHz on vcc, vdd plain) through benches/lib/harx_package.sp; t_ripple0 in the middle of
# the window. The CML inputs of the converters are PRBS7 streams (seeds 1 to 8, harx-meas
# prbs7) at 1.25 Gb/s and a 1.25 GHz clock, at L1 levels on the die's vcc through 600 ohm
# a side (a CML stage's load); div_rst_n from a CMOS inverter on the die's vdd through
# 1 kohm, released at 3 ns. Loads as in the word bench: ckc 20 fF, ck2 and ck4 30 fF each,
# fdiv 10 fF, each q 5 fF.
# Cases: none; mosN: N pF of lv NMOS gate capacitance from vdd to vss
# (sg13_lv_nmos 5u / 1u fingers, 64.9 fF each at 1.2 V from a small-signal run, 13.0 fF/um2
# of gate area: m = N / 0.0649), and cmimN: N pF of cap_cmim (20 um plates, 0.61 pF each) on
# vcc (gate oxide of the lv MOS is not allowed on the 2.5 V rail); mosNd: mosN behind a series
# rsil that damps the package's resonance with it, R = sqrt(L/C) of the vdd wires (0.55 nH):
# 1.35 ohm for 300 pF, as 30 rsil 2u x 11.6u (40.6 ohm each at 7 ohm/sq) in parallel.
# A case may end in _fMHZ (for instance mos300_f1568): the clock at MHZ and the streams at
# that bit rate, as while the band search runs the ring away from 5 GHz (ck4, the ring / 16,
# then sweeps 160 to 660 MHz over the corners' bands).
# Figures, over the window FROM..TO (40 % of a ripple period about its steepest slope: the
# board's 25 mVpp gives 23.8 mVpp there), a case being <case>:
#   <case>_vdd_pp_mv, <case>_vcc_pp_mv   the die's vdd and vcc, peak to peak
#   <case>_vdd_hf_pp_mv                   the die's vdd less its board side (the package's
#                                         drop: what the on-die capacitance can reduce)
#   <case>_vcc_hf_pp_mv                   the same for vcc (the die less its board side)
#   <case>_idd_ma, <case>_icc_ma          the die's mean vdd and vcc currents
#   <case>_unit_pp_pct                    a probe unit tail's current (collector held at the
#                                         die's vcc - 1.2 V), peak to peak over its mean
#   <case>_tail_pp_mv                     the probe tail's current times 3 kohm (a CML swing)
# FIGURES (signoff sim benches/blocks/cmos.toml decap, decap_damped, decap_f1568 and
# decap_damped_f1568 --corner tt, 2026-12-20, schematic; each case 25 to 30 minutes of wall
# for one ngspice beside the machine's other load):
#                    none     mos300   mos300d  mos300_f1568  mos300d_f1568
#   vdd_pp_mv        51.5     4.4      8.7      3.2           8.5
#   vcc_pp_mv        36.9     24.1     25.5     24.0          25.3   (the board's: 23.8)
#   vcc_hf_pp_mv     14.6     0.9      2.4      0.8           2.4
#   unit_pp_pct      3.20     0.39     0.67     0.41          0.60
#   tail_pp_mv       9.6      1.2      2.0      1.2           1.8
#   idd_ma           3.14     3.16     3.15     3.63          3.63
#   icc_ma           62.46    62.51    62.50    62.50         62.50
# (harx_rx_front carries mos300, so harx_rx and the lane do: docs/notes/decap-die-rails.md.) none, mos300 and mos300d ran on this
# script before its _fMHZ cases were added (the same decks but for one PRBS bit past the
# window's end); decap_damped run again on this script gave mos300d's figures to every digit.
# What it does not hold: the CML blocks' own switching currents (none of them is here), the
# logic harx_ctrl (not a netlist), the package's pins shared with other IP.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
ROOT=$(pwd)
MEAS="$ROOT/build/cmake/bin/harx-meas"
[ -x "$MEAS" ] || { echo "decap: $MEAS is missing (make tools)" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "decap: ngspice is not installed" >&2; exit 1; }
for f in benches/lib/harx_package.sp benches/lib/harx_supplies.sp; do
  [ -f "$ROOT/$f" ] || { echo "decap: $f is missing" >&2; exit 1; }
done
D="$SIGNOFF_DIR"
mkdir -p "$D"
CASES=${*:-${DECAP_CASES:-"none mos300"}}

T0=2e-9
T_RST=3e-9         # div_rst_n released (the driver's input edge)
FROM=22e-9         # window: after the dividers have started, 40 ns (12.5 word-clock periods)
TO=62e-9
TSTOP=62e-9
TMID=42e-9         # the ripple's steepest slope in the middle of the window

# ngspice: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread, the kit's
# compiled models), runs the deck and checks its log
source "$ROOT/benches/lib/ngspice_run.sh"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

# ---- eight PRBS7 streams at the case's bit time, open-circuit -0.15 V +/- 0.15 V, stacked on
# the die's vcc
make_prbs() {  # make_prbs UI NBITS
  local k
  for k in 1 2 3 4 5 6 7 8; do
    "$MEAS" prbs7 --bits "$2" --seed "$k" --ui "$1" --t0 "$T0" --rise 30e-12 --vod 0.6 --vcm -0.15 \
      --out "$D/prbs7_$k.raw" --bits-out "$D/bits_$k.txt" > "$D/prbs7_$k.log"
    sed -e "s/\bVdrv_p drv_p\b/Vdrv${k}_p drv${k}_p/; s/\bVdrv_n drv_n\b/Vdrv${k}_n drv${k}_n/" \
      "$D/prbs7_$k.raw" > "$D/prbs7_$k.inc"
    grep -q "^Vdrv${k}_p drv${k}_p" "$D/prbs7_$k.inc" && grep -q "^Vdrv${k}_n drv${k}_n" "$D/prbs7_$k.inc" \
      || { echo "decap: the PRBS source $k was not renamed (harx-meas prbs7's names changed?)" >&2; return 1; }
  done
}

decap_lines() {  # the on-die decoupling of a case
  case $1 in
    none) echo "* no on-die decoupling" ;;
    mos*d) local n=${1#mos} m r l k=30
          n=${n%d}
          m=$(awk -v n="$n" 'BEGIN { printf "%d", n / 0.0649 + 0.5 }')
          r=$(awk -v n="$n" 'BEGIN { printf "%.3f", sqrt(0.55e-9 / (n * 1e-12)) }')
          l=$(awk -v r="$r" -v k="$k" 'BEGIN { printf "%.3g", r * k / 7.0 * 2e-6 }')
          echo "* $n pF of lv NMOS gate capacitance on vdd behind $r ohm: $m fingers of 5u / 1u,"
          echo "* $k rsil 2u x $l (7 ohm/sq) in parallel"
          echo "xdrd vdd dcd vss rsil w=2e-6 l=$l m=$k"
          echo "xdcd vss dcd vss vss sg13_lv_nmos w=5u l=1u ng=1 m=$m as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6" ;;
    mos*) local n=${1#mos} m
          m=$(awk -v n="$n" 'BEGIN { printf "%d", n / 0.0649 + 0.5 }')
          echo "* $n pF of lv NMOS gate capacitance on vdd: $m fingers of 5u / 1u"
          echo "xdcd vss vdd vss vss sg13_lv_nmos w=5u l=1u ng=1 m=$m as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6" ;;
    cmim*) local n=${1#cmim} m
          m=$(awk -v n="$n" 'BEGIN { printf "%d", n / 0.61 + 0.5 }')
          echo "* $n pF of cap_cmim on vcc: $m plates of 20 um"
          echo "xdcc vcc vss cap_cmim w=20e-6 l=20e-6 m=$m" ;;
    *) echo "decap: unknown case $1" >&2; return 1 ;;
  esac
}

for c in $CASES; do
  # CASE_fMHZ: the same die with the 1.25 GHz clock at MHZ instead (the ring's frequency / 4
  # during the band search; the data at the same bit time)
  dc=${c%%_f*}
  FCK=1250
  [ "$dc" != "$c" ] && FCK=${c#*_f}
  [[ "$FCK" =~ ^[0-9]+$ ]] && [ "$FCK" -ge 500 ] && [ "$FCK" -le 3000 ] \
    || { echo "decap: case $c: clock $FCK MHz (500 to 3000)" >&2; exit 1; }
  read -r UI NB CKH CKW <<<"$(awk -v f="$FCK" -v ts="$TSTOP" -v t0="$T0" 'BEGIN {
    ui = 1e-6 / f; printf "%.6e %d %.6e %.6e", ui, int((ts - t0) / ui) + 4, ui / 2 - 50e-12, ui }')"
  make_prbs "$UI" "$NB" || exit 1
  DEC=$(decap_lines "$dc")
  {
    cat <<EOF
* decap bench, case $c: the die's supplies behind the package (written by benches/blocks/decap.sh)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/harx_package.sp
.param t_ripple0 = $TMID
.include $ROOT/benches/lib/harx_supplies.sp
Xpkg vcc_b vdd_b vss_b vccp vddp vss harx_package
* ammeters between the package's die side and the die's rails
Vamcc vccp vcc DC 0
Vamdd vddp vdd DC 0
$DEC
* ---- vcc: harx_bias and the slice's 600 unit tails under L1 pairs on the die's vcc
xb vbn vcc vdd vss harx_bias
Ebl bl vss vcc vss 1
Vbl bl bll -0.15
xqp vcc bll tl vss npn13G2 Nx=1 m=600 selft=0 dtemp=0.89
xqt tl vbn et vss npn13G2v Nx=1 m=600 selft=0 dtemp=0.79
xrt et vss vss rppd w=1e-6 l=7e-6 m=600
cwvbn vbn vss 300f
* probe tail: its collector at the die's vcc - 1.2 V through the ammeter vmf
Efx fx0 vss vcc vss 1
Vfx fx0 fx 1.2
Vmf fx fxc 0
xqf fxc vbn ef vss npn13G2v Nx=1 selft=0 dtemp=0.79
xrf ef vss vss rppd w=1e-6 l=7e-6
* ---- reset: the sequencer's CMOS driver on the die's vdd through 1 kohm
vrs rs vss pwl(0 {vdd} {$T_RST-25e-12} {vdd} {$T_RST+25e-12} 0)
xrd rd rs vdd vss sg13g2_inv_2
rrs rd rst_n 1k
* ---- the clock: $FCK MHz at L1 on the die's vcc through 600 ohm a side, into its converter
vckp ckp_0 vss pulse(-0.3 0 {$T0 + 370e-12} 50p 50p $CKH $CKW)
vckn ckn_0 vss pulse(0 -0.3 {$T0 + 370e-12} 50p 50p $CKH $CKW)
Eckp ckp_s vss vcc ckp_0 1
Eckn ckn_s vss vcc ckn_0 1
rckp ckp_s ck_p 600
rckn ckn_s ck_n 600
xcc ck_p ck_n ckc vcc vdd vss harx_cml2cmos
xd2 ckc rst_n ck2 ck2b vdd vss harx_cmos_div2
xd4 ck2 rst_n ck4 ck4b vdd vss harx_cmos_div2
xdf ck4 rst_n fdiv fdivb vdd vss harx_cmos_div2
cwk ckc vss 20f
cw2 ck2 vss 30f
cw4 ck4 vss 30f
cwf fdiv vss 10f
EOF
    for k in 1 2 3 4 5 6 7 8; do
      cat <<EOF
* ---- stream $k: PRBS7 seed $k at L1 through 600 ohm, its converter and its 1:4 stage
.include $D/prbs7_$k.inc
Esp$k sp$k vss vcc drv${k}_p 1
Esn$k sn$k vss vcc drv${k}_n 1
rsp$k sp$k din${k}_p 600
rsn$k sn$k din${k}_n 600
xc2c$k din${k}_p din${k}_n s$k vcc vdd vss harx_cml2cmos
xw$k s$k ck2 ck4 rst_n q${k}_0 q${k}_1 q${k}_2 q${k}_3 vdd vss harx_demux14
cq${k}0 q${k}_0 vss 5f
cq${k}1 q${k}_1 vss 5f
cq${k}2 q${k}_2 vss 5f
cq${k}3 q${k}_3 vss 5f
EOF
    done
    cat <<EOF
.tran 10p $TSTOP
.control
set numdgt=15
run
let vddh = v(vdd) - v(vdd_b)
let vcch = v(vcc) - v(vcc_b)
let idd = i(vamdd)
let icc = i(vamcc)
let iu = i(vmf)
let a1 = -1
let a2 = 9
let b1 = -1
let b2 = 9
let c1 = -1
let c2 = 9
let d1 = -1
let d2 = 9
let e1 = -1
let e2 = 9
let ia = -1
let ic = -1
let iua = -1
meas tran a1 max v(vdd) from=$FROM to=$TO
meas tran a2 min v(vdd) from=$FROM to=$TO
meas tran b1 max v(vcc) from=$FROM to=$TO
meas tran b2 min v(vcc) from=$FROM to=$TO
meas tran c1 max vddh from=$FROM to=$TO
meas tran c2 min vddh from=$FROM to=$TO
meas tran d1 max vcch from=$FROM to=$TO
meas tran d2 min vcch from=$FROM to=$TO
meas tran e1 max iu from=$FROM to=$TO
meas tran e2 min iu from=$FROM to=$TO
meas tran ia avg idd from=$FROM to=$TO
meas tran ic avg icc from=$FROM to=$TO
meas tran iua avg iu from=$FROM to=$TO
let tend = time[length(time) - 1]
if tend lt $TSTOP*0.999999
  echo "decap: the transient stopped at \$&tend"
  quit 1
end
if (a1 lt 0) or (b1 lt 0) or (c1 lt -1) or (d1 lt -1) or (e1 lt 0) or (ia le 0) or (ic le 0) or (iua le 0)
  echo "decap: a measure failed"
  quit 1
end
let vdd_pp_mv = (a1 - a2)*1e3
let vcc_pp_mv = (b1 - b2)*1e3
let vdd_hf_pp_mv = (c1 - c2)*1e3
let vcc_hf_pp_mv = (d1 - d2)*1e3
let idd_ma = ia*1e3
let icc_ma = ic*1e3
let unit_pp_pct = (e1 - e2)/iua*100
let tail_pp_mv = (e1 - e2)*3e3*1e3
echo "${c}_vdd_pp_mv = \$&vdd_pp_mv"
echo "${c}_vcc_pp_mv = \$&vcc_pp_mv"
echo "${c}_vdd_hf_pp_mv = \$&vdd_hf_pp_mv"
echo "${c}_vcc_hf_pp_mv = \$&vcc_hf_pp_mv"
echo "${c}_idd_ma = \$&idd_ma"
echo "${c}_icc_ma = \$&icc_ma"
echo "${c}_unit_pp_pct = \$&unit_pp_pct"
echo "${c}_tail_pp_mv = \$&tail_pp_mv"
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(vdd_b) v(vcc) v(vcc_b) i(vamdd) i(vmf)
wrdata $D/${c}_rails.txt v(vdd) v(vdd_b) v(vcc) v(vcc_b) i(vamdd) i(vmf)
quit 0
.endc
.end
EOF
  } > "$D/$c.sp"
  cd "$D"
  # a failed run, an error in the log, any singular matrix, an analysis that did not finish or
  # no rails table fails the case (no KLU in the deck)
  ngspice_run --name "decap: case $c" --osdi "$OSDI" --any-singular --output "${c}_rails.txt" "$D" "$c.sp" "$c.log" ||
    exit 1
  for f in vdd_pp_mv vcc_pp_mv vdd_hf_pp_mv vcc_hf_pp_mv idd_ma icc_ma unit_pp_pct tail_pp_mv; do
    grep -q -E "^${c}_$f = -?[0-9]" "$c.log" || { echo "decap: case $c: figure $f is missing" >&2; exit 1; }
  done
  grep -E "^${c}_[a-z0-9_]+ = " "$c.log"
  cd "$ROOT"
done
