#!/usr/bin/env bash
# harx_ctrl's reset test in Icarus (tb_reset.sv beside this script): compiles rtl/ (the file
# list rtl/harx_ctrl.f) with the bench, runs it, and prints its one figure line
# `reset_unknowns = N` (output bits of harx_ctrl found x or z in reset and after it, or off
# their reset value until the reset's synchroniser releases; worst sample of the two cases:
# fdiv and clk_word running, and stopped; samples on both edges of clk_ref, clk_word and fdiv).
# Exit 0 only if the run completed, printed exactly one figure line, N is 0 and the simulator
# exited 0. A missing iverilog or vvp, a missing source, a compile error, a crash or a missing
# figure line exits non-zero. Works from any folder; builds in a temporary folder it removes.
# Usage: run.sh [--inject-x] [--rtl DIR]
#   --inject-x  makes one output bit unknown: the run must report 1 and fail
#   --rtl DIR   the sources of DIR/rtl/harx_ctrl.f (a copy of the tree's root) in place of this
#               tree's: tests/logic/reset/test.sh plants wrong reset values in a copy
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)

defines=()
while [ $# -gt 0 ]; do
  case "$1" in
    --inject-x) defines=(-DINJECT_X); shift ;;
    --rtl)
      [ $# -ge 2 ] && [ -f "$2/rtl/harx_ctrl.f" ] || { echo "run.sh: --rtl needs a folder with rtl/harx_ctrl.f" >&2; exit 2; }
      root=$(cd "$2" && pwd); shift 2 ;;
    *) echo "run.sh: unknown option '$1' (usage: run.sh [--inject-x] [--rtl DIR])" >&2; exit 2 ;;
  esac
done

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

if ! iverilog -g2012 -Wall -Wno-timescale "${defines[@]}" -s tb_reset -o "$work/tb.vvp" \
     "${sources[@]}" "$here/tb_reset.sv" >"$work/compile.log" 2>&1; then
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
figures=$(grep -c -E '^reset_unknowns = [0-9]+$' "$work/out.txt")
if [ "$figures" -ne 1 ]; then
  cat "$work/out.txt" >&2
  echo "run.sh: expected one line 'reset_unknowns = N', found $figures (simulator exit $rc)" >&2
  exit 1
fi
line=$(grep -E '^reset_unknowns = [0-9]+$' "$work/out.txt")
echo "$line"
n=${line##* }
if [ "$rc" -ne 0 ] || [ "$n" -ne 0 ]; then
  grep -v -E '^reset_unknowns = ' "$work/out.txt" >&2
  echo "run.sh: failed (simulator exit $rc, $n unknown output bits)" >&2
  exit 1
fi
exit 0
