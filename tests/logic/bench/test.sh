#!/usr/bin/env bash
# The logic bench's own failure paths and one known answer (harx-logic-bench, benches/logic/),
# on copies of the tt tables (tests/cases/model_tt) in a temporary folder:
#   one case (idle) on the tables: exit 0, `cases = 1`, `failures = 0`, its lines named tt.idle
#   the same folder given twice: exit 1 (a corner given twice)
#   corner.txt missing, or garbled (a value that is not a number, vdd_v out of range): exit 1
#   a table missing (tuning.txt): exit 1
#   an unknown case, an unknown option, no --cases: exit 2
# Prints one line a case and `failures = N`; exits non-zero if any case gives another answer.
# Usage: test.sh PATH_TO_harx-logic-bench
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
bench=${1:-}
[ -x "$bench" ] || { echo "test.sh: usage: test.sh PATH_TO_harx-logic-bench" >&2; exit 2; }
tables=$root/tests/cases/model_tt
[ -f "$tables/corner.txt" ] || { echo "test.sh: $tables is missing (make logic-tables)" >&2; exit 2; }
work=$(mktemp -d) || exit 2
trap 'rm -rf "$work"' EXIT
fail=0
expect() {  # name, expected exit, got exit
  if [ "$3" -eq "$2" ]; then echo "ok   $1"; else echo "FAIL $1 (exit $3, want $2)"; fail=$((fail + 1)); fi
}
copy() {  # a fresh copy of the tt tables as $work/model_NAME
  rm -rf "$work/model_$1"; cp -r "$tables" "$work/model_$1"; echo "$work/model_$1"
}

d=$(copy tt)
out=$("$bench" --cases "$d" --case idle 2>&1); rc=$?
if [ "$rc" -eq 0 ] && grep -qx 'cases = 1' <<<"$out" && grep -qx 'failures = 0' <<<"$out" &&
   grep -q '^# tt.idle: passed$' <<<"$out"; then echo "ok   one case"; else
  echo "FAIL one case (exit $rc)"; echo "$out" | tail -5; fail=$((fail + 1)); fi

"$bench" --cases "$d" --cases "$d" --case idle >/dev/null 2>&1; expect "a corner given twice" 1 $?

d=$(copy nocorner); rm "$d/corner.txt"
"$bench" --cases "$d" --case idle >/dev/null 2>&1; expect "corner.txt missing" 1 $?

d=$(copy garbled); sed -i 's/^vdd_v = .*/vdd_v = one point two/' "$d/corner.txt"
"$bench" --cases "$d" --case idle >/dev/null 2>&1; expect "corner.txt garbled" 1 $?

d=$(copy range); sed -i 's/^vdd_v = .*/vdd_v = 12/' "$d/corner.txt"
"$bench" --cases "$d" --case idle >/dev/null 2>&1; expect "vdd_v out of range" 1 $?

d=$(copy notuning); rm "$d/tuning.txt"
"$bench" --cases "$d" --case idle >/dev/null 2>&1; expect "tuning.txt missing" 1 $?

d=$(copy tt)
"$bench" --cases "$d" --case no_such_case >/dev/null 2>&1; expect "an unknown case" 2 $?
"$bench" --cases "$d" --no-such-option >/dev/null 2>&1; expect "an unknown option" 2 $?
"$bench" >/dev/null 2>&1; expect "no --cases" 2 $?

echo "failures = $fail"
[ "$fail" -eq 0 ]
