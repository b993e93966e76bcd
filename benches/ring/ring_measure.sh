#!/usr/bin/env bash
# ring_measure.sh: the ring bench's figures (the post script of benches/ring/ring.sp; tested by
# benches/ring/test_ring_measure.sh on known waveforms).
#
#   ring_measure.sh [TABLE [FROM TO]]
#     TABLE     the deck's wrdata table (wr_singlescale, wr_vecnames) with columns di (v(ci_p) -
#               v(ci_n)), ip (v(ci_p)), o1d (stage 1's differential output) and o1p (its p
#               side); default $SIGNOFF_DIR/ring.txt
#     FROM, TO  the window, s; default 2e-9 and 5e-9 (the deck's: 5 ns of transient)
#   HARX_MEAS (default build/cmake/bin/harx-meas) and BLOCKMEAS (default
#   benches/model/blockmeas.py) name the measurement programs, each with its own tests.
#
# Oscillation check (a failure, never a figure): in each half of the window, di and o1d must
# each cross +SWING_MIN and -SWING_MIN rising (harx-meas freq --threshold) as many times as 0 V,
# to within one crossing at the halves' ends, and both levels at least twice within the
# window's last three periods: a ring that stops, dies away or swings short fails.
# Figures (`name = number`):
#   f_top_ghz        di's rising crossings of 0 V over the window (harx-meas freq:
#                    (count - 1) / (last - first))
#   f_top_drift_mhz  the same over the second half less over the first half
#   cycles           whole cycles of di in the window (fewer than MIN_CYCLES fails)
#   i_swing_mv       peak-to-peak of ip over the window (blockmeas.py swing)
#   o1_swing_mv      peak-to-peak of o1p over the window
# Any failure of a measurement program, a missing figure or a failed check exits non-zero with
# a message on stderr.
set -euo pipefail
# the oscillation check shared with the other ring measurement (benches/lib/osc_check.sh)
. "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/../lib/osc_check.sh"
[ $# -eq 0 ] || [ $# -eq 1 ] || [ $# -eq 3 ] ||
  { echo "ring_measure: usage: ring_measure.sh [TABLE [FROM TO]]" >&2; exit 2; }
TABLE=${1:-${SIGNOFF_DIR:-.}/ring.txt}
FROM=${2:-2e-9}
TO=${3:-5e-9}
MEAS=${HARX_MEAS:-$(pwd)/build/cmake/bin/harx-meas}
BM=${BLOCKMEAS:-$(pwd)/benches/model/blockmeas.py}
MIN_CYCLES=10         # whole cycles of di in the window (the slowest top band, ss, runs about 20)
SWING_MIN=0.1         # V, differential: the oscillation check's level (i and o1 swing about
                      # +-0.3 V differential at every corner, circuits/top/harx_ring.sp)
[ -x "$MEAS" ] || { echo "ring_measure: $MEAS is not an executable (make tools)" >&2; exit 1; }
[ -f "$BM" ] || { echo "ring_measure: $BM is missing" >&2; exit 1; }
[ -s "$TABLE" ] || { echo "ring_measure: $TABLE is missing or empty" >&2; exit 1; }
MID=$(awk -v a="$FROM" -v b="$TO" 'BEGIN{printf "%.9e", (a+b)/2}')
TMP=$(mktemp -d)
trap 'rm -rf "$TMP"' EXIT

run() {  # out-name program arguments...: the output in $TMP/out-name, or a failure
  local out=$TMP/$1; shift
  local what="$(basename "$1") $2"
  [ "$1" != python3 ] || what="$(basename "$3") $4"
  if ! "$@" > "$out" 2> "$out.err"; then
    echo "ring_measure: $what failed: $(cat "$out.err")" >&2; exit 1
  fi
}
fig() {  # out-name figure-name: its value, or a failure
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$TMP/$1")
  [ -n "$v" ] || { echo "ring_measure: no $2 was printed" >&2; exit 1; }
  echo "$v"
}

osc_check ring_measure "$MEAS" "$TABLE" "$FROM" "$TO" "$SWING_MIN" di o1d

run freq "$MEAS" freq --table "$TABLE" --signal di --from "$FROM" --to "$TO" --threshold 0
run early "$MEAS" freq --table "$TABLE" --signal di --from "$FROM" --to "$MID" --threshold 0
run late "$MEAS" freq --table "$TABLE" --signal di --from "$MID" --to "$TO" --threshold 0
CYC=$(fig freq cycles)
FREQ=$(fig freq freq_ghz)
[ "$CYC" -ge "$MIN_CYCLES" ] ||
  { echo "ring_measure: $CYC cycles of di in the window (at least $MIN_CYCLES)" >&2; exit 1; }
TAIL=$(awk -v f="$FREQ" -v b="$TO" 'BEGIN{printf "%.9e", b - 3/(f*1e9)}')
for sig in di o1d; do
  for lvl in "$SWING_MIN" "-$SWING_MIN"; do
    if ! "$MEAS" freq --table "$TABLE" --signal $sig --from "$TAIL" --to "$TO" --threshold "$lvl" \
         > "$TMP/tail" 2> "$TMP/tail.err"; then
      echo "ring_measure: $sig does not cross $lvl V twice in the window's last three periods" \
        "($TAIL to $TO s): it stops" >&2
      exit 1
    fi
  done
done
run swi python3 -B "$BM" swing --table "$TABLE" --signal ip --from "$FROM" --to "$TO"
run swo python3 -B "$BM" swing --table "$TABLE" --signal o1p --from "$FROM" --to "$TO"
DRIFT=$(awk -v a="$(fig early freq_ghz)" -v b="$(fig late freq_ghz)" 'BEGIN{printf "%.4f", (b-a)*1e3}')
echo "f_top_ghz = $FREQ"
echo "f_top_drift_mhz = $DRIFT"
echo "cycles = $CYC"
awk -v s="$(fig swi swing_v)" 'BEGIN{printf "i_swing_mv = %.2f\n", s*1e3}'
awk -v s="$(fig swo swing_v)" 'BEGIN{printf "o1_swing_mv = %.2f\n", s*1e3}'
