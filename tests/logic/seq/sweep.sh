#!/usr/bin/env bash
# The sequencer's sweep (tb_sweep.sv beside this script): one calibration from reset to lock
# for each pulse step, each band table (the tt table times 0.94 to 1.12 in steps of 0.01, so the
# target falls anywhere between two bands) and start bands 0 and 7 (the far ends). Every pulse
# carries its switch's charge whole, whatever its length (tb_sweep's +qup, +qdn), so a half
# pulse moves more than half a step up.
#   sweep.sh        the corners' own steps at their hand-overs on the drawn ring's extraction
#                   with their own switch charges (tt 1219 / 1044 ppm up / down, +14.2 / -1.5 %
#                   of a step; ss 837 / 677, +17.0 / -1.1 %; ff 1689 / 1535, +12.5 / -1.5 %:
#                   tests/cases/model_*/cp.txt's trim steps times the tuning tables' slope
#                   there, docs/notes/logic-trim-step-range.md), and 480, 560, 640, 800, 1000,
#                   1200 and 1600 ppm the same up and down, 651 / 560, 1200 / 1032 and
#                   1580 / 1440 ppm (the earlier tables' steps), each with +20 / -2 % (above
#                   every corner's charge): 13 steps, 494 runs.
#   sweep.sh 2000   2000 / 2000 and 2000 / 1626 ppm (u / d 1.23, ss's), +20 / -2 %: 76 runs.
# Prints per pulse step the worst lock time and hand-over error, then
#   sweep_runs = N
#   sweep_lock_cycles_max = N     (clk_ref cycles, reset's release to lock, over the runs that
#                                  locked; 6250 is 40 us)
#   sweep_no_lock = N             (runs that did not lock: the time-out's CAL_FAIL)
#   sweep_error_ppm_max = N       (the open ring's error when pd_en rose)
#   failures = N                  (runs that did not lock, took more than 6250 cycles, or handed
#                                  over with an error of 1000 ppm or more: the specification's
#                                  window, whatever the pulse step)
# Exit 0 only if every run printed its line and failures is 0. Works from any folder.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
case "${1-}:$#" in
  :0) steps="1219:1044:142:-15 837:677:170:-11 1689:1535:125:-15 480:480:200:-20 560:560:200:-20
             640:640:200:-20 800:800:200:-20 1000:1000:200:-20 1200:1200:200:-20 1600:1600:200:-20
             651:560:200:-20 1200:1032:200:-20 1580:1440:200:-20" ;;
  2000:1) steps="2000:2000:200:-20 2000:1626:200:-20" ;;
  *) echo "sweep.sh: usage: sweep.sh [2000]" >&2; exit 2 ;;
esac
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
for step in $steps; do
  IFS=: read -r ppm dn qup qdn <<<"$step"
  for scale in $(seq 940 10 1120); do
    for sb in 0 7; do
      runs=$((runs + 1))
      if ! vvp -n "$work/tb.vvp" +ppm=$ppm +dn=$dn +qup=$qup +qdn=$qdn +scale=$scale +sb=$sb >"$work/one.txt" 2>&1; then
        cat "$work/one.txt" >&2; echo "sweep.sh: run ppm $ppm dn $dn scale $scale sb $sb failed" >&2; exit 1
      fi
      grep -E '^sweep ppm ' "$work/one.txt" >>"$work/all.txt"
    done
  done
done
lines=$(wc -l <"$work/all.txt")
[ "$lines" -eq "$runs" ] || { echo "sweep.sh: $lines result lines for $runs runs" >&2; exit 1; }
awk -v runs="$runs" '
  # fields: sweep ppm P dn D qup A qdn B scale S sb B lock L fail F cycles C band N error_ppm E
  NF != 23 || $14 != "lock" || $18 != "cycles" || $22 != "error_ppm" { print "sweep.sh: unparsed line: " $0 > "/dev/stderr"; bad = 1; next }
  {
    k = $3 "/" $5 " (" $7 "/" $9 ")"; c = $19; e = ($23 < 0) ? -$23 : $23
    if ($15 != 1 || $17 != 0 || c > 6250 || e >= 1000) { fail++; print "FAIL " $0 }
    if (!(k in cm)) { order[++nk] = k; cm[k] = 0; nl[k] = 0 }
    if ($15 != 1) { nl[k]++; nolock++ }
    else {
      if (c > cm[k]) cm[k] = c
      if (c > cmax) cmax = c
      if (e > em[k]) em[k] = e
      if (e > emax) emax = e
    }
  }
  END {
    if (bad) exit 1
    for (i = 1; i <= nk; i++) printf "pulse %-22s ppm (up/down, switch charge per mille): lock at most %d cycles, hand-over error at most %d ppm, %d without lock\n", order[i], cm[order[i]], em[order[i]], nl[order[i]]
    printf "sweep_runs = %d\nsweep_lock_cycles_max = %d\nsweep_no_lock = %d\nsweep_error_ppm_max = %d\nfailures = %d\n", runs, cmax, nolock + 0, emax, fail + 0
    exit (fail > 0)
  }' "$work/all.txt"
