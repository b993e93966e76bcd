#!/usr/bin/env bash
# The sequencer's sweep (tb_sweep.sv beside this script): one calibration from reset to lock
# for each pulse step (480, 560, 640, 800, 1000, 1200, 1600 ppm, the same up and down; 651 / 560
# and 1200 / 1032 ppm up / down, the up step 16 % above the down as harx_cp's at tt, 3.71
# against 3.19 mV; 1580 / 1440 ppm, ff's on the schematic ring's tables: 4.48 / 4.07 mV at band
# 0's 1.765 GHz/V; 1690 / 1535 ppm, ff's on the drawn ring's extraction: the same steps at band
# 1's 1.884 GHz/V), each band table (the tt table times 0.94 to 1.12 in steps of 0.01, so the
# target falls anywhere between two bands) and start bands 0 and 7 (the far ends): 418 runs.
# The corners' own steps at their hand-overs on the extraction run from 677 ppm (ss down, band
# 7 at 1.23 V) to 1,689 / 1,535 ppm (ff, band 1 at 1.29 V): tests/cases/model_*/cp.txt's trim
# steps times the tuning tables' slope there (docs/notes/logic-trim-step-range.md).
# Prints per pulse step the worst lock time and hand-over error, then
#   sweep_lock_cycles_max = N     (clk_ref cycles, reset's release to lock; 6250 is 40 us)
#   sweep_error_ppm_max = N       (the open ring's error when pd_en rose)
#   failures = N                  (runs that did not lock, took more than 6250 cycles, or handed
#                                  over with an error of 1000 ppm or more: the specification's
#                                  window, whatever the pulse step)
# Exit 0 only if every run printed its line and failures is 0. Works from any folder.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
[ $# -eq 0 ] || { echo "sweep.sh: no options (usage: sweep.sh)" >&2; exit 2; }
for tool in iverilog vvp awk; do
  command -v "$tool" >/dev/null 2>&1 || { echo "sweep.sh: $tool not found" >&2; exit 2; }
done
sources=()
while IFS= read -r line; do
  [ -n "$line" ] || continue
  [ -f "$root/$line" ] || { echo "sweep.sh: source $line (from rtl/harx_ctrl.f) not found" >&2; exit 2; }
  sources+=("$root/$line")
done < "$root/rtl/harx_ctrl.f" || { echo "sweep.sh: rtl/harx_ctrl.f not readable" >&2; exit 2; }
work=$(mktemp -d) || { echo "sweep.sh: no temporary folder" >&2; exit 2; }
trap 'rm -rf "$work"' EXIT
if ! iverilog -g2012 -Wall -Wno-timescale -s tb_sweep -o "$work/tb.vvp" "${sources[@]}" \
     "$here/tb_sweep.sv" >"$work/compile.log" 2>&1 || grep -q -E "sorry|error" "$work/compile.log"; then
  cat "$work/compile.log" >&2; echo "sweep.sh: compile failed" >&2; exit 2
fi
runs=0
: >"$work/all.txt"
for step in 480:480 560:560 640:640 800:800 1000:1000 1200:1200 1600:1600 651:560 1200:1032 1580:1440 1690:1535; do
  ppm=${step%%:*}; dn=${step##*:}
  for scale in $(seq 940 10 1120); do
    for sb in 0 7; do
      runs=$((runs + 1))
      if ! vvp -n "$work/tb.vvp" +ppm=$ppm +dn=$dn +scale=$scale +sb=$sb >"$work/one.txt" 2>&1; then
        cat "$work/one.txt" >&2; echo "sweep.sh: run ppm $ppm dn $dn scale $scale sb $sb failed" >&2; exit 1
      fi
      grep -E '^sweep ppm ' "$work/one.txt" >>"$work/all.txt"
    done
  done
done
lines=$(wc -l <"$work/all.txt")
[ "$lines" -eq "$runs" ] || { echo "sweep.sh: $lines result lines for $runs runs" >&2; exit 1; }
awk '
  # fields: sweep ppm P dn D scale S sb B lock L fail F cycles C band N error_ppm E
  NF != 19 || $10 != "lock" || $18 != "error_ppm" { print "sweep.sh: unparsed line: " $0 > "/dev/stderr"; bad = 1; next }
  {
    k = $3 "/" $5; c = $15; e = ($19 < 0) ? -$19 : $19
    if ($11 != 1 || $13 != 0 || c > 6250 || e >= 1000) { fail++; print "FAIL " $0 }
    if (!(k in cm)) order[++nk] = k
    if (c > cm[k]) cm[k] = c
    if (e > em[k]) em[k] = e
    if (c > cmax) cmax = c
    if (e > emax) emax = e
  }
  END {
    if (bad) exit 1
    for (i = 1; i <= nk; i++) printf "pulse %9s ppm (up/down): lock at most %d cycles, hand-over error at most %d ppm\n", order[i], cm[order[i]], em[order[i]]
    printf "sweep_lock_cycles_max = %d\nsweep_error_ppm_max = %d\nfailures = %d\n", cmax, emax, fail + 0
    exit (fail > 0)
  }' "$work/all.txt"
