#!/usr/bin/env bash
# The sequencer's directed test in Icarus (tb_seq.sv beside this script: harx_seq with
# harx_freq_count against a behavioural ring in the bench): compiles rtl/ (the file list
# rtl/harx_ctrl.f) with the bench, runs it, and prints its case lines and its figure line
# `failures = N`.
# Exit 0 only if the run completed, printed exactly one figure line, N is 0 and the simulator
# exited 0. A missing iverilog or vvp, a missing source, a compile error, a crash or a missing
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

if ! iverilog -g2012 -Wall -Wno-timescale -s tb_seq -o "$work/tb.vvp" \
     "${sources[@]}" "$here/tb_seq.sv" >"$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "run.sh: compile failed" >&2
  exit 2
fi
# Icarus notes what it ignores ("sorry"): a construct it does not simulate as written is a failure.
if grep -q -E "sorry|error" "$work/compile.log"; then
  cat "$work/compile.log" >&2
  echo "run.sh: Icarus does not take the sources as written" >&2
  exit 2
fi

vvp -n "$work/tb.vvp" >"$work/out.txt" 2>"$work/err.txt"
rc=$?
cat "$work/err.txt" >&2
grep -v -E '^failures = ' "$work/out.txt"
figures=$(grep -c -E '^failures = [0-9]+$' "$work/out.txt")
if [ "$figures" -ne 1 ]; then
  echo "run.sh: expected one line 'failures = N', found $figures (simulator exit $rc)" >&2
  exit 1
fi
line=$(grep -E '^failures = [0-9]+$' "$work/out.txt")
echo "$line"
n=${line##* }
if [ "$rc" -ne 0 ] || [ "$n" -ne 0 ]; then
  echo "run.sh: failed (simulator exit $rc, $n failed checks)" >&2
  exit 1
fi
exit 0
