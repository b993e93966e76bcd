#!/usr/bin/env bash
# hbt_thermal_blocks.sh CORNER [BENCH...]: the HBTs' mean temperature rise (tools/hbt_thermal.py)
# in the switching windows of the block benches, self-heating on, at one corner.
# The tt decks come from `signoff sim` runs of each bench at tt (build/thermal/tt_BENCH); the
# ss and ff runs use the same decks under that corner's header (from a `signoff sim` run of the
# bias bench at the corner). Each bench's windows (the bench's own measurement windows):
#   ctle_eye   7.3 to 20 ns: one PRBS7 period through the channel after 30 bits of settling
#   pd         1.2 to 5.2 ns of its nominal run: 20 clock periods of data into the PD
#   ring       4 to 6 ns: the free-running ring with its lane loads, the CML divider and buffer
#   cp         0.9 to 12.9 ns of its first transient: up and dn pulses through the XOR followers
#   xor        0.1 to 1.6 ns: both inputs switching
#   div_probe  10 to 29.2 ns: harx_cml2cmos on the 1.25 GHz clock and the CMOS dividers
#   bias       the operating point (static devices)
# Writes build/thermal/CORNER_BENCH/table.txt. Any failure exits non-zero.
set -euo pipefail
C=${1:?usage: hbt_thermal_blocks.sh CORNER [BENCH...]}
shift
BENCHES=${*:-ctle_eye pd ring cp xor div_probe bias}
ROOT=$(pwd)
OUT=$ROOT/build/thermal
mkdir -p "$OUT"
cfg_of() { case $1 in ctle_eye) echo benches/blocks/frontend.toml;; pd|xor|latch) echo benches/blocks/cml.toml;;
  ring) echo benches/blocks/ring.toml;; cp|bias) echo benches/blocks/cp.toml;;
  div_probe) echo benches/blocks/cmos.toml;; *) echo "unknown bench $1" >&2; exit 2;; esac; }
args_of() { case $1 in ctle_eye) echo "--after tran --from 7.3e-9 --to 20e-9";;
  pd) echo "--after tran --from 1.2e-9 --to 5.2e-9";; ring) echo "--after tran --from 4e-9 --to 6e-9";;
  cp) echo "--after tran --from 0.9e-9 --to 12.9e-9";; xor) echo "--after tran --from 0.1e-9 --to 1.6e-9";;
  div_probe) echo "--after run --from 10e-9 --to 29.2e-9";; bias) echo "--after op";; esac; }
deck_of() {  # the tt deck of a bench: a signoff sim run at tt (its run.sp and cells.spice)
  local b=$1 d=$OUT/tt_$1
  if [ ! -s "$d/spec/$b/tt/run.sp" ]; then
    signoff sim "$(cfg_of "$b")" "$b" --corner tt --out "$d" > "$d.out" 2>&1 || true
    [ -s "$d/spec/$b/tt/run.sp" ] || { echo "no tt deck for $b (see $d.out)" >&2; exit 1; }
  fi
  echo "$d"
}
HEADER=""
if [ "$C" != tt ]; then
  H=$OUT/${C}_header
  if [ ! -s "$H/spec/bias/$C/run.sp" ]; then
    signoff sim benches/blocks/cp.toml bias --corner "$C" --out "$H" > "$H.out" 2>&1 || true
    [ -s "$H/spec/bias/$C/run.sp" ] || { echo "no $C header (see $H.out)" >&2; exit 1; }
  fi
  HEADER="--header $H/spec/bias/$C/run.sp"
fi
for b in $BENCHES; do
  d=$(deck_of "$b")
  # shellcheck disable=SC2046
  python3 "$ROOT/tools/hbt_thermal.py" iterate --deck "$d/spec/$b/tt/run.sp" \
    --spiceinit "$d/spice/.spiceinit" --work "$OUT/${C}_$b" $(args_of "$b") $HEADER \
    > "$OUT/${C}_$b.txt"
  echo "$C $b: $(tail -1 "$OUT/${C}_$b/table.txt")"
done
