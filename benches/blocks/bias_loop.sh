#!/usr/bin/env bash
# bias_loop bench: the loop gains of harx_bias by Tian's method, with its DC figures.
#
#   signoff sim benches/blocks/cp.toml bias_loop --corner tt      (ss, ff)
#
# A command bench (cell harx_bias): signoff gives SIGNOFF_HEADER (models, temperature, the
# corner's vdd and parameters), SIGNOFF_NETLIST (the leaf cell) and SIGNOFF_DIR. The script
# writes one deck there, runs ngspice once, and reads its ac table with
# benches/blocks/bias_loop_meas.py (Tian's two injections, the unity-gain frequency and phase
# margin; its tests: benches/blocks/test_bias_loop_meas.py). It exits non-zero when the run
# fails, a measure is unset, or the measurement refuses its input.
#
# The break. A loop has to be opened at one node into a driver side and a load side. The
# deck's copies of harx_bias, harx_bias_tian_rep and harx_bias_tian_core, are written here from
# the cell that signoff gives, with one change a loop: the named devices' terminal on the loop node is renamed, and that
# node becomes a port of the copy (an awk edit that fails unless every named line is found
# once, with the node in the named terminal). Everything else is the cell's own text.
#   replica  the output loop (y -> XMX -> x -> XQH -> vbn -> XQR -> y): XQR's base, from vbn
#            to the port vbr. Driver vbn (XQH's emitter, the bleed, XCV, XRD/XCD and the
#            tails); load: the replica's base.
#   core     the bandgap core's loop (a, b -> OTA -> pg -> XPA, XPB, ...): the gates of XPA,
#            XPB, XPC, XPE and XPT, from pg to the port pgl. Driver pg (the OTA's output, XCC,
#            XNSU's drain); load: the five gates.
# In each copy Vi (dc 0) sits between the driver node and the load node and Ii (dc 0) pushes
# into the driver node: copy V has Vi ac 1, copy I has Ii ac 1. At DC both copies are the
# closed cell. The loop is the only thing the copies change; both copies of a case carry the
# same loads.
# Cases (vbn's load: unit tail cells, npn13G2v Nx=1 with rppd 1u x 7u, under an L1 pair whose
# base is vcc - 0.15 V, as every tail of the slice; plus wire capacitance):
#   s600   600 tails and 300 fF (the slice, as the startup bench loads it)
#   s60    60 tails and 300 fF
#   s1200  1200 tails and 300 fF
#   w30p   600 tails and 30.3 pF (30 pF of extra wire on vbn)
#   core   the core loop, 600 tails and 300 fF
# Figures:
#   bias_loop_<case>_pm_deg, _fu_mhz, _t0_db   phase margin, unity-gain frequency, |T| at 1 kHz
#   bias_loop_pm_min_deg                         the least margin of the four replica cases
#   bias_loop_core_pm_deg ...                    the core loop (printed apart)
#   vbn_v, unit_ua        the unbroken cell's (xb9) vbn and one probe tail's current (its
#                         collector held at 1.3 V through the ammeter vmf)
#   bleed_ma              vbn over the bleed resistor XRH (rppd 4u x 14u, a copy of it at
#                         the same temperature with 1 V across measures its resistance)
#   bias_icc_ma, bias_idd_ma   the generator's own currents (the unbroken cell, xb9)
#   vdd_dc_pct_per_v      unit current change per volt of vdd, DC (vdd -/+ 5 %)
#   vdd_ac_pct_per_v_<f>  the same at 10 MHz, 156 MHz, 1.25 GHz (ac from vdd; every HBT of
#                         the cell is selft=0, so the ac's self-heating error of
#                         docs/notes/cp-bias-ac-selfheating.md does not arise; at 0.01 Hz the
#                         ac gives the DC slope, see below)
# Cost: one operating point, one DC sweep of three points, one ac of 10 points a decade from
# 1 kHz to 100 GHz: 9.3 CPU s at tt.
#
# FIGURES (this script, signoff sim benches/blocks/cp.toml bias_loop --corner tt / ss / ff,
# 2026-12-20, schematic, the committed harx_bias):
#                               tt              ss              ff
#   replica loop, phase margin (degrees) and unity gain (MHz):
#     s600  (the slice)         67.0 / 112      63.6 / 69       69.9 / 160
#     s60                       69.5 / 114      64.6 / 71       72.6 / 162
#     s1200                     64.5 / 111      62.5 / 67       67.1 / 158
#     w30p  (+30 pF)            47.3 / 92       46.8 / 57       47.8 / 133
#   |T| at 1 kHz (s600)         35.9 dB         37.4 dB         33.8 dB
#   core loop                   83.9 / 2.6      86.4 / 1.5      82.0 / 3.8
#   vbn_v                       0.9486          0.8500          1.0111
#   unit_ua                     99.84           89.22           111.03
#   bleed_ma                    1.026           0.822           1.222
#   bias_icc_ma / bias_idd_ma   1.157 / 0.342   1.094 / 0.301   1.302 / 0.384
#   vdd_dc_pct_per_v            3.06            6.42            3.50
#   vdd_ac_pct_per_v  10 MHz    36.6            33.5            40.0
#                     156 MHz   74.8            46.2            83.2
#                     1.25 GHz  22.5            12.6            38.8
# (The ac figure at 0.01 Hz is 2.39 %/V at tt, the DC slope over +-0.5 % of vdd 2.39 %/V: the
# +-5 % figure holds a curvature.) The gain margin is not measured.
set -euo pipefail

for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!v:-}" ] || { echo "bias_loop: $v is not set (signoff sets it)" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "bias_loop: ngspice is not installed" >&2; exit 1; }
command -v python3 >/dev/null || { echo "bias_loop: python3 is not installed" >&2; exit 1; }
ROOT=$(pwd)
MEAS=$ROOT/benches/blocks/bias_loop_meas.py
[ -f "$MEAS" ] || { echo "bias_loop: $MEAS is missing" >&2; exit 1; }
[ -f "$SIGNOFF_NETLIST" ] || { echo "bias_loop: $SIGNOFF_NETLIST is missing" >&2; exit 1; }
D=$SIGNOFF_DIR
mkdir -p "$D"
cd "$D"

# ngspice: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread, the kit's
# compiled models), runs the deck and checks its log
source "$ROOT/benches/lib/ngspice_run.sh"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

# ---- the probe copies of harx_bias
probe_copy() {  # probe_copy NAME "DEV DEV ..." FIELD OLD NEW [INTERNAL]: the devices' terminal
  # FIELD on node OLD goes to the new port NEW; INTERNAL, if given, is an inner node (the loop's
  # driver node) put on the port list as well
  awk -v name="$1" -v devs="$2" -v fld="$3" -v old="$4" -v new="$5" -v inner="${6:-}" '
    BEGIN { n = split(toupper(devs), d, " "); for (k = 1; k <= n; k++) want[d[k]] = 1; inside = 0 }
    tolower($1) == ".subckt" && $2 == "harx_bias" {
      if ($3 != "vbn" || $4 != "vcc" || $5 != "vdd" || $6 != "vss" || NF != 6) {
        print "bias_loop: harx_bias has other ports than vbn vcc vdd vss" > "/dev/stderr"; bad = 1 }
      print ".subckt " name " vbn vcc vdd vss " new (inner != "" ? " " inner : ""); inside = 1
      heads++; next }
    inside && tolower($1) == ".ends" { print ".ends " name; inside = 0; next }
    inside && (toupper($1) in want) {
      if ($fld != old) {
        printf "bias_loop: %s: terminal %d is %s, not %s\n", $1, fld, $fld, old > "/dev/stderr"; bad = 1 }
      $fld = new; seen[toupper($1)]++; print; next }
    inside { if (inner != "") for (k = 2; k <= NF; k++) if ($k == inner) used++; print }
    END {
      if (heads != 1) { print "bias_loop: harx_bias found " heads + 0 " times" > "/dev/stderr"; exit 1 }
      for (k in want) if (seen[k] != 1) {
        printf "bias_loop: device %s found %d times in harx_bias\n", k, seen[k] > "/dev/stderr"; exit 1 }
      if (inner != "" && used == 0) { print "bias_loop: node " inner " is not in harx_bias" > "/dev/stderr"; exit 1 }
      if (bad) exit 1 }
  ' "$SIGNOFF_NETLIST"
}
# replica loop: XQR's base leaves vbn for the port vbr (the driver node is vbn itself)
probe_copy harx_bias_tian_rep "XQR" 3 vbn vbr > tian_rep.sp
# core loop: the five gates on pg go to the port pgl; pg (the OTA's output) is put on the ports
probe_copy harx_bias_tian_core "XPA XPB XPC XPE XPT" 3 pg pgl pg > tian_core.sp

# unit tails: the load of vbn, as in the slice, K units under an L1 pair
tails() {  # tails PREFIX NODE K
  cat <<EOT
x${1}p vcc bl ${1}t vss npn13G2 Nx=1 m=$3 selft=0 dtemp=0.89
x${1}q ${1}t $2 ${1}e vss npn13G2v Nx=1 m=$3 selft=0 dtemp=0.79
x${1}r ${1}e vss vss rppd w=1e-6 l=7e-6 m=$3
EOT
}
# one case: copies V and I with their loads. Node names as the measurement reads them:
#   copy V: driver CASE_va1, load CASE_vb1; copy I: driver CASE_v2, load CASE_v2b.
tian_case() {  # tian_case CASE rep|core K CW
  local c=$1 kind=$2 k=$3 cw=$4 w drv load av ai vbn
  for w in v i; do
    if [ "$w" = v ]; then drv=${c}_va1; load=${c}_vb1; av=1; ai=0
    else drv=${c}_v2; load=${c}_v2b; av=0; ai=1; fi
    echo "* ---- case $c, copy $w"
    if [ "$kind" = rep ]; then
      vbn=$drv
      echo "x${c}_$w $vbn vcc vdd vss $load harx_bias_tian_rep"
    else
      vbn=${c}_${w}n
      echo "x${c}_$w $vbn vcc vdd vss $load $drv harx_bias_tian_core"
    fi
    echo "vi_${c}_$w $load $drv dc 0 ac $av"
    echo "ii_${c}_$w 0 $drv dc 0 ac $ai"
    tails "${c}_${w}" "$vbn" "$k"
    echo "c${c}_$w $vbn vss $cw"
  done
}

VDD=${SIGNOFF_VDD:-}
[ -n "$VDD" ] || { echo "bias_loop: SIGNOFF_VDD is not set (signoff sets it)" >&2; exit 1; }
read -r VDL VDH VDS <<<"$(awk -v v="$VDD" 'BEGIN { printf "%.6f %.6f %.6f", 0.95 * v, 1.05 * v, 0.05 * v }')"

{
  echo "* bias_loop bench: harx_bias's loops by Tian's method (written by benches/blocks/bias_loop.sh)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include tian_rep.sp"
  echo ".include tian_core.sp"
  cat <<'EOT'
vcc vcc 0 dc {vcc}
vdd vdd 0 dc {vdd}
vss vss 0 0
* the L1 pair's base, for every tail of the bench
vbl bl vcc -0.15
EOT
  tian_case s600 rep 600 300f
  tian_case s60 rep 60 300f
  tian_case s1200 rep 1200 300f
  tian_case w30p rep 600 30.3p
  tian_case core core 600 300f
  cat <<'EOT'
* ---- the unbroken cell on its own vdd (ac and DC from vdd), 600 tails, 300 fF, a probe tail
vdd9 vdd9 0 dc {vdd} ac 1
vm9cc vcc vcc9 0
vm9dd vdd9 vdd9b 0
xb9 n9 vcc9 vdd9b vss harx_bias
EOT
  tails n9 n9 600
  cat <<'EOT'
cn9 n9 vss 300f
vfx fx 0 1.3
vmf fx fxc 0
xqf fxc n9 ef vss npn13G2v Nx=1 selft=0 dtemp=0.79
xrf ef vss vss rppd w=1e-6 l=7e-6
* the bleed's resistance: a copy of XRH with 1 V across
vrb rb 0 1
xrbl rb 0 0 rppd w=4e-6 l=14e-6
* operating-point hints for every copy's core (its tt state; the solution is free to move)
EOT
  for x in xs600_v xs600_i xs60_v xs60_i xs1200_v xs1200_i xw30p_v xw30p_i xcore_v xcore_i xb9; do
    echo ".nodeset v($x.a)=0.69 v($x.b)=0.69"
  done
  cat <<EOT
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set numdgt=15
setplot const
let iu0 = 0
op
let vbn_v = v(n9)
let unit_ua = i(vmf)*1e6
let bleed_ma = v(n9)*(-i(vrb))*1e3
let bias_icc_ma = i(vm9cc)*1e3
let bias_idd_ma = i(vm9dd)*1e3
* every copy's vbn must be the unbroken cell's: the loops are open only in ac
let dmax = 0
let dmax = max(dmax, abs(v(s600_va1) - v(n9)))
let dmax = max(dmax, abs(v(s600_v2) - v(n9)))
let dmax = max(dmax, abs(v(w30p_va1) - v(n9)))
let dmax = max(dmax, abs(v(core_vn) - v(n9)))
let dmax = max(dmax, abs(v(core_in) - v(n9)))
let dmax_mv = dmax*1e3
let const.iu0 = unit_ua
echo "vbn_v = \$&vbn_v"
echo "unit_ua = \$&unit_ua"
echo "bleed_ma = \$&bleed_ma"
echo "bias_icc_ma = \$&bias_icc_ma"
echo "bias_idd_ma = \$&bias_idd_ma"
echo "copies_vbn_dev_mv = \$&dmax_mv"
if (vbn_v lt 0.8) or (vbn_v gt 1.1) or (unit_ua lt 50) or (dmax_mv gt 0.01)
  echo "bias_loop: the operating point is not the cell's running state"
  quit 1
end
dc vdd9 $VDL $VDH $VDS
let ip = i(vmf)
if length(ip) ne 3
  echo "bias_loop: the vdd sweep has not three points"
  quit 1
end
let vdd_dc_pct_per_v = (ip[2] - ip[0])/(v(vdd9)[2] - v(vdd9)[0])/ip[1]*100
echo "vdd_dc_pct_per_v = \$&vdd_dc_pct_per_v"
ac dec 10 1e3 1e11
let iac = i(vmf)
let ia = mag(iac)/(const.iu0*1e-6)*100
let ia1 = -1
let ia2 = -1
let ia3 = -1
meas ac ia1 find ia at=1e7
meas ac ia2 find ia at=1.5625e8
meas ac ia3 find ia at=1.25e9
if (ia1 eq -1) or (ia2 eq -1) or (ia3 eq -1)
  echo "bias_loop: an ac measure failed"
  quit 1
end
echo "vdd_ac_pct_per_v_10mhz = \$&ia1"
echo "vdd_ac_pct_per_v_156mhz = \$&ia2"
echo "vdd_ac_pct_per_v_1250mhz = \$&ia3"
set wr_singlescale
set wr_vecnames
EOT
  printf 'wrdata tian.txt'
  for c in s600 s60 s1200 w30p core; do
    printf ' v(%s_va1) v(%s_vb1) i(vi_%s_v) v(%s_v2) i(vi_%s_i)' $c $c $c $c $c
  done
  printf '\n'
  cat <<'EOT'
quit 0
.endc
.end
EOT
} > bias_loop.sp
# a failed run, an error in the log, any singular matrix, an analysis that did not finish or
# no tian.txt fails the bench (no KLU in the deck)
ngspice_run --name bias_loop --osdi "$OSDI" --any-singular --output tian.txt "$D" bias_loop.sp bias_loop.log ||
  exit 1
for f in vbn_v unit_ua bleed_ma bias_icc_ma bias_idd_ma copies_vbn_dev_mv vdd_dc_pct_per_v \
         vdd_ac_pct_per_v_10mhz vdd_ac_pct_per_v_156mhz vdd_ac_pct_per_v_1250mhz; do
  grep -qE "^$f = [-+0-9.eE]+$" bias_loop.log || { echo "bias_loop: figure $f is missing" >&2; exit 1; }
done
[ -s tian.txt ] || { echo "bias_loop: tian.txt is missing" >&2; exit 1; }
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' bias_loop.log
python3 -B "$MEAS" tian.txt s600 s60 s1200 w30p
python3 -B "$MEAS" tian.txt core > core.txt
grep '^bias_loop_core_' core.txt
