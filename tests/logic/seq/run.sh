#!/usr/bin/env bash
# The sequencer's directed test in Icarus (tb_seq.sv beside this script: harx_seq with
# harx_freq_count against a behavioural ring in the bench): compiles rtl/ (the file list
# rtl/harx_ctrl.f) with the bench twice, harx_seq with its HALF_COUNT (0) and with 1, runs
# each, and prints their case lines and figure lines `failures = N`.
# Exit 0 only if both runs completed, each printed exactly one figure line, each N is 0 and
# the simulator exited 0. A missing iverilog or vvp, a missing source, a compile error, a crash or a missing
# figure line exits non-zero. Works from any folder; builds in a temporary folder it removes.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)

[ $# -eq 0 ] || { echo "run.sh: no options (usage: run.sh)" >&2; exit 2; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run.sh: $tool not found" >&2; exit 2; }
done

sources=()
while IFS= read -r line; do
  [ -n "$line" ] || continue
  [ -f "$root/$line" ] || { echo "run.sh: source $line (from rtl/harx_ctrl.f) not found" >&2; exit 2; }
  sources+=("$root/$line")
done < "$root/rtl/harx_ctrl.f" || { echo "run.sh: rtl/harx_ctrl.f not readable" >&2; exit 2; }
[ "${#sources[@]}" -gt 0 ] || { echo "run.sh: rtl/harx_ctrl.f lists no source" >&2; exit 2; }

work=$(mktemp -d) || { echo "run.sh: no temporary folder" >&2; exit 2; }
trap 'rm -rf "$work"' EXIT

# Two builds: harx_seq as in rtl/ (HALF_COUNT 0), and with HALF_COUNT 1 (TB_HALF_COUNT).
status=0
for hc in 0 1; do
  echo "tb_seq with HALF_COUNT = $hc:"
  if ! iverilog -g2012 -Wall -Wno-timescale -DTB_HALF_COUNT=$hc -s tb_seq -o "$work/tb$hc.vvp" \
       "${sources[@]}" "$here/tb_seq.sv" >"$work/compile$hc.log" 2>&1; then
    cat "$work/compile$hc.log" >&2
    echo "run.sh: compile failed" >&2
    exit 2
  fi
  # Icarus notes what it ignores ("sorry"): a construct it does not simulate as written is a failure.
  if grep -q -E "sorry|error" "$work/compile$hc.log"; then
    cat "$work/compile$hc.log" >&2
    echo "run.sh: Icarus does not take the sources as written" >&2
    exit 2
  fi

  vvp -n "$work/tb$hc.vvp" >"$work/out$hc.txt" 2>"$work/err$hc.txt"
  rc=$?
  cat "$work/err$hc.txt" >&2
  grep -v -E '^failures = ' "$work/out$hc.txt"
  figures=$(grep -c -E '^failures = [0-9]+$' "$work/out$hc.txt")
  if [ "$figures" -ne 1 ]; then
    echo "run.sh: expected one line 'failures = N', found $figures (simulator exit $rc)" >&2
    exit 1
  fi
  line=$(grep -E '^failures = [0-9]+$' "$work/out$hc.txt")
  echo "$line"
  n=${line##* }
  if [ "$rc" -ne 0 ] || [ "$n" -ne 0 ]; then
    echo "run.sh: failed with HALF_COUNT = $hc (simulator exit $rc, $n failed checks)" >&2
    status=1
  fi
done
exit $status
