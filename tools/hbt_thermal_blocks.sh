#!/usr/bin/env bash
# hbt_thermal_blocks.sh CORNER [BENCH...] | summary: the HBTs' mean temperature rise
# (tools/hbt_thermal.py) in the switching windows of the block benches, at one corner, and the
# per-line summary of the cells (tools/hbt_thermal_cells.py) over tt, ss and ff.
#
# The decks: `signoff sim` of each bench at tt (build/thermal/tt_BENCH); ss and ff run the same
# decks under that corner's header (from a `signoff sim` of the bias bench at the corner:
# models, temperature and every .param of the corner, tools/hbt_thermal.py with_header).
# `biasst` is the bias bench's deck with harx_bias's XQ1, XQ2 and XQS self-heated too (their
# lines carry selft=0 in the cell; the copy drops it). The self-heating must be on in the cells
# for these runs (the netlist before the static rise, or a copy with selft=0 dtemp=... removed).
# Windows (the benches' own measurement windows):
#   ctle_eye   7.3 to 20 ns: one PRBS7 period through the channel after 30 bits of settling
#   pd         1.2 to 5.2 ns of its nominal run: 20 clock periods of data into the PD
#   ring       4 to 6 ns: the free-running ring with its lane loads, the CML divider and buffer
#              (its free-running phase moves a rise by about 0.07 K from run to run: 0.1 K)
#   cp         0.9 to 12.9 ns of its first transient: up and dn pulses through the XOR followers
#   xor        0.1 to 1.6 ns: both inputs switching
#   div_probe  10 to 29.2 ns: harx_cml2cmos on the 1.25 GHz clock and the CMOS dividers
#   bias, biasst   the operating point (static devices)
# START=TABLE (environment) starts the first pass from an earlier table of the same devices.
# POWER=1 measures the corner from each device's dissipation instead (tools/hbt_thermal.py run
# --power-of, then power: rth x mean(@dev[p]/m)), on decks whose cells carry no thermal network
# (the static-rise netlist), with the tt table of the same bench for rth and cth; so were the
# ring's and the pump's ss figures of docs/notes/hbt-static-rise.md made.
# Writes build/thermal/CORNER_BENCH/table.txt; `summary` writes build/thermal/summary.txt.
# Any failure exits non-zero.
set -euo pipefail
ROOT=$(pwd)
OUT=$ROOT/build/thermal
mkdir -p "$OUT"
C=${1:?usage: hbt_thermal_blocks.sh CORNER [BENCH...] | summary}
shift
if [ "$C" = summary ]; then
  t() { local c=$1 b=$2; [ -s "$OUT/${c}_${b}_power/table.txt" ] && echo "$OUT/${c}_${b}_power/table.txt" ||
        echo "$OUT/${c}_$b/table.txt"; }
  corner() { local c=$1 l="" b; for b in ctle_eye pd xor ring cp div_probe; do
      [ -s "$(t "$c" "$b")" ] && l="$l,$(t "$c" "$b")"; done; echo "${l#,}"; }
  # harx_bias from its own bench alone (600 unit tails on vbn: the lane's load on XQH)
  { python3 "$ROOT/tools/hbt_thermal_cells.py" --skip '^q\.xl[iq][0-9]+\.' \
      --circuits circuits --circuits circuits/top \
      --corner "tt=$(corner tt)" --corner "ss=$(corner ss)" --corner "ff=$(corner ff)" |
      grep -v '^harx_bias '
    python3 "$ROOT/tools/hbt_thermal_cells.py" --circuits circuits \
      --corner "tt=$OUT/tt_biasst/table.txt" --corner "ss=$OUT/ss_biasst/table.txt" \
      --corner "ff=$OUT/ff_biasst/table.txt" | grep '^harx_bias '
  } > "$OUT/summary.txt"
  cat "$OUT/summary.txt"
  exit 0
fi
BENCHES=${*:-ctle_eye pd ring cp xor div_probe biasst}
cfg_of() { case $1 in ctle_eye) echo benches/blocks/frontend.toml;; pd|xor|latch) echo benches/blocks/cml.toml;;
  ring) echo benches/blocks/ring.toml;; cp|bias|biasst) echo benches/blocks/cp.toml;;
  div_probe) echo benches/blocks/cmos.toml;; *) echo "unknown bench $1" >&2; exit 2;; esac; }
args_of() { case $1 in ctle_eye) echo "--after tran --from 7.3e-9 --to 20e-9";;
  pd) echo "--after tran --from 1.2e-9 --to 5.2e-9";; ring) echo "--after tran --from 4e-9 --to 6e-9 --tol 0.1";;
  cp) echo "--after tran --from 0.9e-9 --to 12.9e-9";; xor) echo "--after tran --from 0.1e-9 --to 1.6e-9";;
  div_probe) echo "--after run --from 10e-9 --to 29.2e-9";; bias|biasst) echo "--after op";; esac; }
deck_of() {  # the tt deck of a bench: a signoff sim run at tt (its run.sp and cells.spice)
  local b=$1 d=$OUT/tt_$1 s=$1
  [ "$b" = biasst ] && s=bias
  if [ ! -s "$d/spec/$b/tt/run.sp" ]; then
    rm -rf "$d"
    signoff sim "$(cfg_of "$b")" "$s" --corner tt --out "$d" > "$d.out" 2>&1 || true
    [ -s "$d/spec/$s/tt/run.sp" ] || { echo "no tt deck for $b (see $d.out)" >&2; exit 1; }
    if [ "$b" = biasst ]; then  # XQ1, XQ2 and XQS with their network on
      mv "$d/spec/bias" "$d/spec/biasst"
      sed -i -E '/^XQ(1|2|S) /I s/ selft=0( dtemp=[0-9.eE+-]+)?//I' "$d/spec/biasst/tt/cells.spice"
    fi
  fi
  echo "$d"
}
HEADER=()
if [ "$C" != tt ]; then
  H=$OUT/${C}_header
  if [ ! -s "$H/spec/bias/$C/run.sp" ]; then
    signoff sim benches/blocks/cp.toml bias --corner "$C" --out "$H" > "$H.out" 2>&1 || true
    [ -s "$H/spec/bias/$C/run.sp" ] || { echo "no $C header (see $H.out)" >&2; exit 1; }
  fi
  HEADER=(--header "$H/spec/bias/$C/run.sp")
fi
for b in $BENCHES; do
  d=$(deck_of "$b")
  # shellcheck disable=SC2046
  if [ -n "${POWER:-}" ]; then
    w=$(args_of "$b" | sed 's/--after [a-z]* //; s/ --tol [0-9.]*//')
    python3 "$ROOT/tools/hbt_thermal.py" run --deck "$d/spec/$b/tt/run.sp" --spiceinit "$d/spice/.spiceinit" \
      --work "$OUT/${C}_${b}_power" "${HEADER[@]}" --power-of "$OUT/tt_$b/table.txt" \
      $(args_of "$b" | grep -o -- '--after [a-z]*')
    python3 "$ROOT/tools/hbt_thermal.py" power --raw "$OUT/${C}_${b}_power/thermal.raw" \
      --listing "$OUT/${C}_${b}_power/thermal.lst" --table "$OUT/tt_$b/table.txt" $w \
      > "$OUT/${C}_${b}_power/table.txt"
    echo "$C $b (power): $OUT/${C}_${b}_power/table.txt"
  else
    python3 "$ROOT/tools/hbt_thermal.py" iterate --deck "$d/spec/$b/tt/run.sp" \
      --spiceinit "$d/spice/.spiceinit" --work "$OUT/${C}_$b" $(args_of "$b") "${HEADER[@]}" \
      ${START:+--start "$START"} > "$OUT/${C}_$b.txt"
    echo "$C $b: $(tail -1 "$OUT/${C}_$b/table.txt")"
  fi
done
