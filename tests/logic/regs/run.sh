#!/usr/bin/env bash
# The register block's tests (CTest logic.regs): the ERRORS / BITS pair (tb_regs.sv beside
# this script, harx_regs alone) with fdiv faster and slower than clk_ref (6.1 and 7.3 ns
# against 6.4 ns), and every register's reset value through harx_ctrl (tb_reset_values.sv).
#   run.sh [RTL_DIR]   the sources of RTL_DIR (default rtl/ of this tree): harx_regs_pkg.sv,
#                      harx_sync.sv, harx_regs.sv for the pair; every file that rtl/harx_ctrl.f
#                      names, by its name, for the reset values
# Prints each run's summary and `failures = N` (failed runs); exits non-zero if any run fails
# or cannot run.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
rtl=${1:-$root/rtl}
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run.sh: $tool not found" >&2; exit 2; }
done
sources=()
for f in harx_regs_pkg.sv harx_sync.sv harx_regs.sv; do
  [ -f "$rtl/$f" ] || { echo "run.sh: $rtl/$f not found" >&2; exit 2; }
  sources+=("$rtl/$f")
done
work=$(mktemp -d) || exit 2
trap 'rm -rf "$work"' EXIT
failed=0
for p in 6.1 7.3; do
  if ! iverilog -g2012 -Wall -Wno-timescale -DFDIV_PERIOD="$p" -s tb_regs -o "$work/tb.vvp" \
       "${sources[@]}" "$here/tb_regs.sv" >"$work/compile.log" 2>&1 || grep -q -E "sorry|error" "$work/compile.log"; then
    cat "$work/compile.log" >&2; echo "run.sh: compile failed" >&2; exit 2
  fi
  vvp -n "$work/tb.vvp" >"$work/out.txt" 2>&1
  rc=$?
  grep -E '^(FAIL|fdiv period)' "$work/out.txt"
  line=$(grep -E '^failures = [0-9]+$' "$work/out.txt")
  if [ "$rc" -ne 0 ] || [ "$line" != "failures = 0" ]; then
    failed=$((failed + 1)); echo "fdiv period $p ns: failed (exit $rc, '${line:-no figure}')"
  fi
done
# every register's reset value, through harx_ctrl (every source of rtl/harx_ctrl.f, from RTL_DIR)
all=()
while IFS= read -r line; do
  [ -n "$line" ] || continue
  f=$rtl/$(basename "$line")
  [ -f "$f" ] || { echo "run.sh: source $f not found" >&2; exit 2; }
  all+=("$f")
done < "$root/rtl/harx_ctrl.f"
if ! iverilog -g2012 -Wall -Wno-timescale -s tb_reset_values -o "$work/tbr.vvp" \
     "${all[@]}" "$here/tb_reset_values.sv" >"$work/compile.log" 2>&1 || grep -q -E "sorry|error" "$work/compile.log"; then
  cat "$work/compile.log" >&2; echo "run.sh: compile failed" >&2; exit 2
fi
vvp -n "$work/tbr.vvp" >"$work/out.txt" 2>&1
rc=$?
grep -E '^(FAIL|reset values)' "$work/out.txt"
line=$(grep -E '^failures = [0-9]+$' "$work/out.txt")
if [ "$rc" -ne 0 ] || [ "$line" != "failures = 0" ]; then
  failed=$((failed + 1)); echo "reset values: failed (exit $rc, '${line:-no figure}')"
fi
echo "failures = $failed"
[ "$failed" -eq 0 ]
