#!/usr/bin/env bash
# The datapath test (tb_datapath.sv beside this script) at several fdiv delays after clk_word's
# rising edge, over a whole clk_word period (3.2 ns). Prints each run's summary and
# `failures = N` (failed runs); exits non-zero if any run fails or cannot run.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run.sh: $tool not found" >&2; exit 2; }
done
sources=()
while IFS= read -r line; do
  [ -n "$line" ] || continue
  [ -f "$root/$line" ] || { echo "run.sh: source $line not found" >&2; exit 2; }
  sources+=("$root/$line")
done < "$root/rtl/harx_ctrl.f"
work=$(mktemp -d) || exit 2
trap 'rm -rf "$work"' EXIT
failed=0
for d in 0.1 0.2 0.6 1.0 1.4 1.8 2.2 2.6 3.0; do
  if ! iverilog -g2012 -Wall -Wno-timescale -DFDIV_DELAY="$d" -s tb_datapath -o "$work/tb.vvp" \
       "${sources[@]}" "$here/tb_datapath.sv" >"$work/compile.log" 2>&1 || grep -q -E "sorry|error" "$work/compile.log"; then
    cat "$work/compile.log" >&2; echo "run.sh: compile failed" >&2; exit 2
  fi
  vvp -n "$work/tb.vvp" >"$work/out.txt" 2>&1
  rc=$?
  grep -E '^(FAIL|fdiv delay)' "$work/out.txt"
  line=$(grep -E '^failures = [0-9]+$' "$work/out.txt")
  if [ "$rc" -ne 0 ] || [ "$line" != "failures = 0" ]; then
    failed=$((failed + 1)); echo "delay $d: failed (exit $rc, '${line:-no figure}')"
  fi
done
echo "failures = $failed"
[ "$failed" -eq 0 ]
