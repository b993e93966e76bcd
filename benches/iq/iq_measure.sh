#!/usr/bin/env bash
# iq_measure.sh: the iq bench's figures from its transient table (benches/iq/iq.sh calls it;
# benches/iq/test_iq_measure.sh tests it on known waveforms).
#
#   iq_measure.sh MEAS TABLE FROM TO MIN_CYCLES SWING_MIN
#     MEAS        the harx-meas binary
#     TABLE       a wrdata table (wr_singlescale, wr_vecnames) with columns di and dq: the
#                 differential I and Q clocks, v(ci_p) - v(ci_n) and v(cq_p) - v(cq_n)
#     FROM, TO    the window, s
#     MIN_CYCLES  whole cycles of di that the window must hold
#     SWING_MIN   V: the oscillation check's level
#
# Oscillation check: in each half of the window, di and dq must each cross +SWING_MIN and
# -SWING_MIN rising (harx-meas freq --threshold) as many times as 0 V, to within one crossing
# at the halves' ends, and both must cross both levels twice or more within the window's last
# three periods: a clock that stops, dies away or swings less than SWING_MIN fails. Over the
# whole window, with harx-meas (0 V thresholds):
#   freq_ghz, cycles  from di's rising crossings (freq); fewer than MIN_CYCLES fails
#   iq_error_deg      |phase of dq behind di - 90| (iq: every rising and every falling
#                     crossing of di with a whole cycle in the window, the mean on the circle)
#   iq_signed_deg     the same, signed: positive when dq lags by more than 90 degrees
#   iq_early_deg, iq_late_deg   the signed figure over the first and the second half
# Prints `name = number` lines; any failure of harx-meas, a missing figure or a failed check
# exits non-zero with a message on stderr.
set -euo pipefail
# the oscillation check shared with the other ring measurement (benches/lib/osc_check.sh)
. "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/../lib/osc_check.sh"
[ $# -eq 6 ] || { echo "iq_measure: usage: iq_measure.sh MEAS TABLE FROM TO MIN_CYCLES SWING_MIN" >&2; exit 2; }
MEAS=$1 TABLE=$2 FROM=$3 TO=$4 MIN_CYCLES=$5 SWING_MIN=$6
[ -x "$MEAS" ] || { echo "iq_measure: $MEAS is not an executable" >&2; exit 1; }
[ -s "$TABLE" ] || { echo "iq_measure: $TABLE is missing or empty" >&2; exit 1; }
[[ "$MIN_CYCLES" =~ ^[0-9]+$ ]] || { echo "iq_measure: MIN_CYCLES must be a count" >&2; exit 2; }
MID=$(awk -v a="$FROM" -v b="$TO" 'BEGIN{printf "%.9e", (a+b)/2}')
TMP=$(mktemp -d)
trap 'rm -rf "$TMP"' EXIT

meas() {  # out-name harx-meas-arguments...: the output in $TMP/out-name, or a failure
  local out=$TMP/$1; shift
  if ! "$MEAS" "$@" > "$out" 2> "$out.err"; then
    echo "iq_measure: harx-meas $1 failed: $(cat "$out.err")" >&2; exit 1
  fi
}
fig() {  # out-name figure-name: its value, or a failure
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$TMP/$1")
  [ -n "$v" ] || { echo "iq_measure: harx-meas printed no $2" >&2; exit 1; }
  echo "$v"
}

osc_check iq_measure "$MEAS" "$TABLE" "$FROM" "$TO" "$SWING_MIN" di dq

meas freq freq --table "$TABLE" --signal di --from "$FROM" --to "$TO" --threshold 0
CYC=$(fig freq cycles)
FREQ=$(fig freq freq_ghz)
[ "$CYC" -ge "$MIN_CYCLES" ] ||
  { echo "iq_measure: $CYC cycles of di in the window (at least $MIN_CYCLES)" >&2; exit 1; }
# the window's last three periods: di and dq still cross both levels there (twice or more)
TAIL=$(awk -v f="$FREQ" -v b="$TO" 'BEGIN{printf "%.9e", b - 3/(f*1e9)}')
for sig in di dq; do
  for lvl in "$SWING_MIN" "-$SWING_MIN"; do
    if ! "$MEAS" freq --table "$TABLE" --signal $sig --from "$TAIL" --to "$TO" --threshold "$lvl" \
         > "$TMP/tail" 2> "$TMP/tail.err"; then
      echo "iq_measure: $sig does not cross $lvl V twice in the window's last three periods" \
        "($TAIL to $TO s): it stops" >&2
      exit 1
    fi
  done
done
meas iq iq --table "$TABLE" --i di --q dq --from "$FROM" --to "$TO" --threshold 0
meas early iq --table "$TABLE" --i di --q dq --from "$FROM" --to "$MID" --threshold 0
meas late iq --table "$TABLE" --i di --q dq --from "$MID" --to "$TO" --threshold 0
ERR=$(fig iq iq_error_deg)
SGN=$(fig iq iq_signed_deg)
EARLY=$(fig early iq_signed_deg)
LATE=$(fig late iq_signed_deg)
echo "freq_ghz = $FREQ"
echo "cycles = $CYC"
echo "iq_error_deg = $ERR"
echo "iq_signed_deg = $SGN"
echo "iq_early_deg = $EARLY"
echo "iq_late_deg = $LATE"
