#!/usr/bin/env bash
# The reset check's own test (run.sh beside it): known answers for a clean run, an injected
# unknown output bit, a bad option and a missing iverilog. Prints "failures = N"; exits non-zero
# if any case gives another answer.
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
