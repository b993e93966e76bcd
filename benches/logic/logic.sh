#!/usr/bin/env bash
# logic: the logic's two checks, run from the project root (a command bench of
# signoff/harx.toml with no_corners: no transistor corner bears on an RTL simulation).
#   1. tests/logic/reset/run.sh: harx_ctrl in Icarus from reset; it prints reset_unknowns = N
#      (outputs still unknown after reset).
#   2. build/cmake/bin/harx-logic-bench: the Verilated harx_ctrl closing its loops around the
#      C++ link model, fed by the tables of tt, ss and ff (tests/cases/model_tt, model_ss,
#      model_ff: block runs of the committed circuits, written by tools/logic_tables.sh), every
#      case on each; it prints failures = N (failed checks) and cases = N (over the three).
# This script prints the three figures. It fails (non-zero, no figure of that part) when
# either part cannot run: a missing script or binary, a crash, a figure not printed.
set -euo pipefail
ROOT=$(pwd)
RESET=$ROOT/tests/logic/reset/run.sh
BENCH=$ROOT/build/cmake/bin/harx-logic-bench
[ -f "$RESET" ] || { echo "logic: $RESET is missing" >&2; exit 1; }
[ -x "$BENCH" ] || { echo "logic: $BENCH is missing: run make tools" >&2; exit 1; }
ARGS=()
for c in tt ss ff; do
  d=$ROOT/tests/cases/model_$c
  [ -d "$d" ] || { echo "logic: $d is missing: run make logic-tables" >&2; exit 1; }
  ARGS+=(--cases "$d")
done
W=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$W"

# ---- 1. the reset test in Icarus. run.sh exits non-zero when it finds unknown outputs as well
#      as when it cannot run: its one figure line with N > 0 is a result (the row judges it);
#      no figure, more than one, or a non-zero exit with N = 0 is a run that did not work.
RC=0
bash "$RESET" > "$W/reset.log" 2>&1 || RC=$?
NFIG=$(grep -cE '^reset_unknowns = [0-9]+$' "$W/reset.log" || true)
UNK=$(awk '$1 == "reset_unknowns" && $2 == "=" {print $3}' "$W/reset.log" | tail -1)
if [ "$NFIG" != 1 ] || ! [[ "$UNK" =~ ^[0-9]+$ ]] || { [ "$RC" -ne 0 ] && [ "$UNK" -eq 0 ]; }; then
  echo "logic: the reset test did not run to its figure (exit $RC; see $W/reset.log)" >&2
  tail -20 "$W/reset.log" >&2; exit 1
fi

# ---- 2. the self-checking bench around the model
if ! "$BENCH" "${ARGS[@]}" > "$W/bench.log" 2>&1; then
  echo "logic: harx-logic-bench could not run (see $W/bench.log)" >&2; tail -20 "$W/bench.log" >&2; exit 1
fi
FAIL=$(awk '$1 == "failures" && $2 == "=" {print $3}' "$W/bench.log" | tail -1)
CASES_RUN=$(awk '$1 == "cases" && $2 == "=" {print $3}' "$W/bench.log" | tail -1)
[[ "$FAIL" =~ ^[0-9]+$ && "$CASES_RUN" =~ ^[0-9]+$ ]] ||
  { echo "logic: harx-logic-bench printed no failures or cases (see $W/bench.log)" >&2; exit 1; }
grep -E ': FAIL|FAILED$' "$W/bench.log" || true

echo "reset_unknowns = $UNK"
echo "failures = $FAIL"
echo "cases = $CASES_RUN"
