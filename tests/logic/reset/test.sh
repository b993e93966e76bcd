#!/usr/bin/env bash
# The reset check's own test (run.sh beside it): known answers for a clean run, an injected
# unknown output bit, two wrong reset values planted in a copy of rtl/ (vctl_preset reset to 0
# in harx_seq, a clk_ref output; data_valid reset to 1 in harx_gearbox, an fdiv output: each
# must give reset_unknowns = 1 and fail), a bad option and a missing iverilog. Prints
# "failures = N"; exits non-zero if any case gives another answer.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
fail=0
check() {  # name, expected exit (0 or "nonzero"), expected figure line ("" for none), got exit, got stdout
  local name=$1 want_rc=$2 want_line=$3 rc=$4 out=$5
  local ok=1
  if [ "$want_rc" = 0 ]; then [ "$rc" -eq 0 ] || ok=0; else [ "$rc" -ne 0 ] || ok=0; fi
  if [ -n "$want_line" ]; then [ "$out" = "$want_line" ] || ok=0; else [ -z "$out" ] || ok=0; fi
  if [ "$ok" -eq 1 ]; then echo "ok   $name"; else echo "FAIL $name (exit $rc, stdout '$out')"; fail=$((fail + 1)); fi
}

out=$("$here/run.sh" 2>/dev/null); rc=$?
check "clean run" 0 "reset_unknowns = 0" "$rc" "$out"

out=$("$here/run.sh" --inject-x 2>/dev/null); rc=$?
check "one injected unknown bit" nonzero "reset_unknowns = 1" "$rc" "$out"

# Planted wrong reset values, each in a copy of rtl/ (the line must be found exactly once).
root=$(cd "$here/../../.." && pwd)
plant() {  # name, file, the line as written, the line planted
  local name=$1 file=$2 from=$3 to=$4 copy n
  copy=$(mktemp -d)
  cp -r "$root/rtl" "$copy/rtl"
  n=$(grep -c -F -x -- "$from" "$copy/rtl/$file" || true)
  if [ "$n" -ne 1 ]; then
    echo "FAIL $name (the line to plant is in rtl/$file $n times, not once)"; fail=$((fail + 1))
  else
    awk -v f="$from" -v t="$to" '$0 == f { print t; next } { print }' "$copy/rtl/$file" >"$copy/x" &&
      mv "$copy/x" "$copy/rtl/$file"
    out=$("$here/run.sh" --rtl "$copy" 2>/dev/null); rc=$?
    check "$name" nonzero "reset_unknowns = 1" "$rc" "$out"
  fi
  rm -rf "$copy"
}
plant "vctl_preset reset to 0 (harx_seq)" harx_seq.sv "      vctl_preset <= 1'b1;" "      vctl_preset <= 1'b0;"
plant "data_valid reset to 1 (harx_gearbox)" harx_gearbox.sv "      data_valid <= 1'b0;" "      data_valid <= 1'b1;"

out=$("$here/run.sh" --no-such-option 2>/dev/null); rc=$?
check "bad option" nonzero "" "$rc" "$out"

# A PATH with the shell's tools but no iverilog or vvp.
bin=$(mktemp -d)
trap 'rm -rf "$bin"' EXIT
for t in bash dirname mktemp rm cat grep; do
  p=$(command -v "$t") && ln -s "$p" "$bin/$t"
done
out=$(PATH="$bin" "$bin/bash" "$here/run.sh" 2>/dev/null); rc=$?
check "no iverilog" nonzero "" "$rc" "$out"

echo "failures = $fail"
[ "$fail" -eq 0 ]
