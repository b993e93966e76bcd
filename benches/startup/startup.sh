#!/usr/bin/env bash
# startup bench (row bias_startup): harx_bias alone, from zero supplies, through the package.
#
#   signoff sim signoff/harx.toml startup --corner C [--at temp=-40,125]
#
# A command bench (cell harx_bias): signoff gives SIGNOFF_HEADER (models, temperature, the
# corner's vdd and parameters), SIGNOFF_NETLIST (the leaf cell) and SIGNOFF_DIR. The script
# writes one deck a case there, runs them one after another (one ngspice process), and exits
# non-zero when any run fails, reports an error or leaves a measure unset: a case that cannot
# run never counts as a pass.
#
# Each case starts from zero supplies: every source is 0 V at t = 0 and `.tran ... uic` takes
# every node from there, so no operating point or initial condition chooses the state.
#   supplies  board-side PWL sources (5 mohm, the board's plane) ramp linearly from 0 to the
#             corner's {vcc} and {vdd}, through benches/lib/harx_package.sp to the die's rails
#   orders    vccfirst: vcc ramps, vdd starts GAP after vcc is up; vddfirst: the other way;
#             together: both ramp at the same time
#   ramps     10 ns, 1 us, 100 us (0 to 100 %)
#   settle    SETTLE after the last supply is up, the same for every case (the 100 us ramp's
#             case too); the figure is the mean over the last AVG of it
# Load on vbn, as in the slice: 600 unit tail cells (npn13G2v Nx=1, rppd 1u x 7u to vss) in
# two parts, and an estimated 300 fF of wire.
#   measured  one unit tail, its collector through the 0 V ammeter vmt into the emitter of an
#             npn13G2 whose base and collector are on vcc: the on side of the L1-driven pair
#             that every tail sits under, so the tail's Vce is the one it has in the blocks
#             (vcc - Vbe - 0.19 V: 1.33 to 1.75 V over the corners at -40 and 125 C)
#   the rest  the same cell with m=599 under an m=599 pair
# Figures, a case being <order>_<ramp>:
#   case_<case>_ua        the measured tail's collector current at the end of the case
#   case_<case>_vbn_v     vbn there
#   case_<case>_settle_us the last time the current was more than 1 % off its final value,
#                         after the last supply is up (negative: settled during the ramp)
#   case_<case>_peak_ua   the measured tail's largest current on the way (the surge that the
#                         start-up's pull-down of pg gives, see circuits/harx_bias.sp)
#   case_<case>_vce_max_v the largest Vce of any HBT of harx_bias over the case (XQH's is
#                         vcc - vbn, which reaches vcc while vdd is still off)
#   unit_current_ua       the least case_*_ua over all cases (the row's figure)
#   cases                 the number of cases that ran (9)
#   settle_drift_pct      the largest change of a case's current over the last DRIFT_T of
#                         its settle, in % (0 when every case has settled)
#   settle_max_us, peak_max_ua, vce_max_v   the largest of the case figures
#
# FIGURES (this script, signoff sim signoff/harx.toml startup --corner tt,ss,ff, the row's
# temperatures, schematic, on the cells with every HBT at its static rise; every one of the
# nine cases of a run ended at the same current, to five digits):
#                        tt              ss              ff
#   unit_current_ua      100.15 / 97.85  90.43 / 89.24   111.05 / 108.40   (-40 / 125 C)
#   settle_max_us        0.44 / 0.55     0.58 / 0.65     0.35 / 0.48
#   peak_max_ua          174 / 154       146 / 126       210 / 181         (vcc first, 10 ns)
#   vce_max_v            2.50            2.375           2.625             (XQH, vcc = Vce
#                                                                           while vdd is off)
# (With each HBT's own thermal network and a 1 ns bound, before the static rises: 100.13 /
# 97.89, 90.37 / 89.22, 111.09 / 108.52 uA.) Hand runs of the script before the static rises
# at ss, -20 and 0 C: 90.67 and 90.83 uA; at sf and fs (vdd 1.14 V, wcs), -40 C: 89.87 and
# 89.98 uA. The netlist before the start-up's change gave 26.22 uA in all nine cases at ss,
# -40 C.
# A run (nine cases, one corner and temperature) takes 1.2 CPU minutes at the 10 ns bound (10.5
# at 1 ns, tt at 125 C on the same machine).
set -euo pipefail

for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!v:-}" ] || { echo "startup: $v is not set (signoff sets it)" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "startup: ngspice is not installed" >&2; exit 1; }
ROOT=$(pwd)
PKG=$ROOT/benches/lib/harx_package.sp
[ -f "$PKG" ] || { echo "startup: $PKG is missing" >&2; exit 1; }
D=$SIGNOFF_DIR
mkdir -p "$D"
cd "$D"

# ---- counts (times set by count, never by run time)
T0=10e-9          # supplies at 0 V until here
GAP=5e-6          # from the first supply up to the second's ramp start (orders vccfirst, vddfirst)
SETTLE=30e-6      # after the last supply is up
AVG=1e-6          # the figure: mean over the last AVG of the settle
DRIFT_T=10e-6     # settle check: current at the end against DRIFT_T earlier
TMAX=10e-9        # largest time step (see the deck's .tran)
ORDERS="vccfirst vddfirst together"
RAMPS="10n 1u 100u"

# ---- ngspice: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread, the
# kit's compiled models), runs each case's deck and checks its log
source "$ROOT/benches/lib/ngspice_run.sh"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

secs() {  # 10n / 1u / 100u -> seconds
  awk -v r="$1" 'BEGIN { u = substr(r, length(r)); v = substr(r, 1, length(r) - 1)
    printf "%.6e", v * (u == "n" ? 1e-9 : u == "u" ? 1e-6 : u == "m" ? 1e-3 : 1) }'
}

worst=""
ncases=0
drift_max=0
settle_max=0
peak_max=0
vce_max=0
for order in $ORDERS; do
  for ramp in $RAMPS; do
    name=${order}_${ramp}
    R=$(secs "$ramp")
    case $order in
      vccfirst) TC=$T0; TD=$(awk -v a=$T0 -v r=$R -v g=$GAP 'BEGIN{printf "%.6e", a+r+g}') ;;
      vddfirst) TD=$T0; TC=$(awk -v a=$T0 -v r=$R -v g=$GAP 'BEGIN{printf "%.6e", a+r+g}') ;;
      together) TC=$T0; TD=$T0 ;;
      *) echo "startup: unknown order $order" >&2; exit 1 ;;
    esac
    read -r TUP TSTOP TA TB <<<"$(awk -v c=$TC -v d=$TD -v r=$R -v s=$SETTLE -v a=$AVG -v dt=$DRIFT_T \
      'BEGIN { u = (c > d ? c : d) + r; printf "%.6e %.6e %.6e %.6e", u, u + s, u + s - a, u + s - dt - a }')"
    TB2=$(awk -v b=$TB -v a=$AVG 'BEGIN{printf "%.6e", b+a}')
    TC2=$(awk -v c=$TC -v r=$R 'BEGIN{printf "%.6e", c+r}')
    TD2=$(awk -v d=$TD -v r=$R 'BEGIN{printf "%.6e", d+r}')
    cat > "$name.sp" <<DECK
* startup bench, case $name: harx_bias from zero supplies, ramps of $ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PKG
* ---- board-side supplies: 0 V at t = 0, linear ramps to the corner's values
vsup_cc vcc_s 0 pwl(0 0 $TC 0 $TC2 {vcc})
rsup_cc vcc_s vcc_b 5m
vsup_dd vdd_s 0 pwl(0 0 $TD 0 $TD2 {vdd})
rsup_dd vdd_s vdd_b 5m
vsup_ss vss_b 0 0
xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
* ---- the block
xdut vbn vcc vdd vss harx_bias
* ---- the measured unit tail, under the on side of an L1 pair (base and collector on vcc)
xqpm vcc vcc ctm vss npn13G2 Nx=1 selft=0 dtemp=0.89
vmt ctm cm 0
xqm cm vbn em vss npn13G2v Nx=1 selft=0 dtemp=0.79
xrm em vss vss rppd w=1e-6 l=7e-6
* ---- the other 599 unit tails, the same way
xqpr vcc vcc ctr vss npn13G2 Nx=1 m=599 selft=0 dtemp=0.89
xqr ctr vbn er vss npn13G2v Nx=1 m=599 selft=0 dtemp=0.79
xrr er vss vss rppd w=1e-6 l=7e-6 m=599
* estimated wire load: vbn's line to the slice's tails
cwvbn vbn vss 300f
* Largest step 10 ns, gear integration. The measured tail and its stand-ins carry no thermal
* network (selft=0) and sit at their mean rise at tt with self-heating on (dtemp: xqpm and
* xqpr 0.89 K, xqm and xqr 0.79 K, from the thermal node at the operating point at tt, 27 C),
* as every HBT of the cells does. With their networks on, 5 to 10 ns steps had run into
* "timestep too small" (the 599-tail stand-in's thermal node went NaN as vbn rose, tt and ss
* at 125 and -40 C, vcc first, 10 ns ramps), and the bench ran at a 1 ns bound. On the static
* rises, tt at 125 C, the nine cases at a 1 ns and at a 10 ns bound gave the same unit current
* in every case to six digits (97.8471 uA) and the same vbn; settle times within 0.013 us,
* vce_max within 0.01 V, and the surge's peak_ua 0.1 to 2.9 % lower at 10 ns (the 10 ns and
* 1 us ramps' surges, which last tens of ns): 10.5 minutes against 1.2 minutes of CPU.
.option method=gear
.save i(vmt) v(vbn) v(vcc) v(vss) v(xdut.y) v(xdut.er) v(xdut.a) v(xdut.q2) v(xdut.cs)
.tran 1n $TSTOP 0 $TMAX uic
.control
run
let im = i(vmt)
let vce_qh = v(vcc) - v(vbn)
let vce_qr = v(xdut.y) - v(xdut.er)
let vce_q1 = v(xdut.a) - v(vss)
let vce_q2 = v(xdut.q2) - v(vss)
let vce_qs = v(xdut.cs) - v(vss)
let ia = -1
let ib = -1
let vb = -1
let pk = -1
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let c5 = -1
meas tran ia avg im from=$TA to=$TSTOP
meas tran ib avg im from=$TB to=$TB2
meas tran vb avg v(vbn) from=$TA to=$TSTOP
meas tran pk max im
meas tran c1 max vce_qh
meas tran c2 max vce_qr
meas tran c3 max vce_q1
meas tran c4 max vce_q2
meas tran c5 max vce_qs
if (ia eq -1) or (ib eq -1) or (vb eq -1) or (pk eq -1) or (c1 eq -1) or (c2 eq -1) or (c3 eq -1) or (c4 eq -1) or (c5 eq -1)
  echo "startup: a measure failed"
  quit 1
end
* settling: the last time the current leaves a band of 1 % around its final value
let dev = abs(im - ia) - 0.01*abs(ia)
let tl = -1
meas tran tl when dev=0 cross=LAST
if tl eq -1
  echo "startup: the settle measure failed"
  quit 1
end
let tend = time[length(time) - 1]
if tend lt $TSTOP*0.999999
  echo "startup: the transient stopped at \$&tend"
  quit 1
end
let tset = (tl - $TUP)*1e6
let pku = pk*1e6
compose vces values c1 c2 c3 c4 c5
let vcemax = vecmax(vces)
let iua = ia*1e6
let ibu = ib*1e6
let drift = 0
if ia ne 0
  let drift = abs(ia - ib)/abs(ia)*100
end
echo "case_${name}_ua = \$&iua"
echo "case_${name}_vbn_v = \$&vb"
echo "case_${name}_drift_pct = \$&drift"
echo "case_${name}_settle_us = \$&tset"
echo "case_${name}_peak_ua = \$&pku"
echo "case_${name}_vce_max_v = \$&vcemax"
quit 0
.endc
.end
DECK
    # a failed run (the deck's own `quit 1` on a failed measure), an error in the log, any
    # singular matrix or an analysis that did not finish fails the case (no KLU in the deck)
    ngspice_run --name "startup: case $name" --osdi "$OSDI" --any-singular "$D" "$name.sp" "$name.log" ||
      exit 1
    fig() {  # the value the case's deck printed under case_<name>_$1
      local x
      x=$(awk -v k="case_${name}_$1" '$1 == k && $2 == "=" {print $3}' "$name.log")
      [[ "$x" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || {
        echo "startup: case $name printed no $1 (see $D/$name.log)" >&2; return 1; }
      echo "$x"
    }
    ua=$(fig ua); vbn=$(fig vbn_v); dr=$(fig drift_pct); ts=$(fig settle_us)
    pk=$(fig peak_ua); vc=$(fig vce_max_v)
    echo "case_${name}_ua = $ua"
    echo "case_${name}_vbn_v = $vbn"
    echo "case_${name}_settle_us = $ts"
    echo "case_${name}_peak_ua = $pk"
    echo "case_${name}_vce_max_v = $vc"
    ncases=$((ncases + 1))
    worst=$(awk -v w="$worst" -v x="$ua" 'BEGIN{ print (w == "" || x + 0 < w + 0) ? x : w }')
    drift_max=$(awk -v w="$drift_max" -v x="$dr" 'BEGIN{ print (x + 0 > w + 0) ? x : w }')
    settle_max=$(awk -v w="$settle_max" -v x="$ts" 'BEGIN{ print (x + 0 > w + 0) ? x : w }')
    peak_max=$(awk -v w="$peak_max" -v x="$pk" 'BEGIN{ print (x + 0 > w + 0) ? x : w }')
    vce_max=$(awk -v w="$vce_max" -v x="$vc" 'BEGIN{ print (x + 0 > w + 0) ? x : w }')
  done
done
[ "$ncases" -eq 9 ] && [ -n "$worst" ] || { echo "startup: $ncases of 9 cases ran" >&2; exit 1; }
echo "cases = $ncases"
echo "settle_drift_pct = $drift_max"
echo "settle_max_us = $settle_max"
echo "peak_max_ua = $peak_max"
echo "vce_max_v = $vce_max"
echo "unit_current_ua = $worst"
