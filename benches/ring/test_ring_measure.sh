#!/usr/bin/env bash
# Tests of benches/ring/ring_measure.sh on known waveforms (no ngspice):
#
#   bash benches/ring/test_ring_measure.sh [HARX_MEAS [BLOCKMEAS]]
#     (defaults build/cmake/bin/harx-meas and benches/model/blockmeas.py)
#
# The tables hold 1 ps samples from 0 to 5 ns, the bench's columns di, ip, o1d, o1p: di a
# differential sine of amplitude a (0.3 V) rising through 0 V at 37 ps + k / f, ip = 1.5 V +
# di / 2 (swing a), o1d a sine of the same frequency and amplitude b (0.35 V) 20 ps ahead,
# o1p = 2.0 V + o1d / 2 (swing b). The window is the bench's, 2 to 5 ns.
#   7 GHz        f_top_ghz 7.000 (within 0.5 MHz), cycles 20 or 21, i_swing_mv 300,
#                o1_swing_mv 350 (within 1 mV: a 1 ps sample misses the crest by < 0.01 %)
#   14 GHz       f_top_ghz 14.000: a factor of 2 shows; cycles 41 or 42
#   half swing   a = 0.15 V, b = 0.35 V: i_swing_mv 150, o1_swing_mv 350 (the two columns
#                are not exchanged); and a = 0.3, b = 0.2: 300 and 200
#   chirp        7 GHz up to 4 ns, then 7.07 GHz: f_top_drift_mhz positive (about +47: the
#                halves 7.000 and 7.047), and with the order reversed negative (the sign)
# Each of these must fail (exit non-zero):
#   stopped      the ring stops at 4 ns (di and o1d held after it)
#   late stop    the same at 4.7 ns, about two periods before the window's end
#   small        di of 0.08 V amplitude (below the 0.1 V level)
#   o1 small     o1d of 0.08 V amplitude, di full
#   slow         1.5 GHz: 4 cycles in the window, below 10
#   no column    a table without o1p; an empty table; a missing file; a garbled number;
#                a table that ends at 4 ns (short of the window)
set -uo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
export HARX_MEAS=${1:-$HERE/../../build/cmake/bin/harx-meas}
export BLOCKMEAS=${2:-$HERE/../model/blockmeas.py}
MEASURE=$HERE/ring_measure.sh
[ -x "$HARX_MEAS" ] || { echo "test_ring_measure: $HARX_MEAS is missing (make tools)" >&2; exit 1; }
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
pass=0; fail=0

# wave FILE [awk assignments]: f (Hz), f2 (Hz after t2 s; 0: none), a, b (V), stop (s; 0:
# never), tend (s), noo1p (1: no o1p column)
wave() {
  local out=$1; shift
  awk -v f=7e9 -v f2=0 -v t2=4e-9 -v a=0.3 -v b=0.35 -v stop=0 -v tend=5e-9 -v noo1p=0 "$@" 'BEGIN {
    pi = atan2(0, -1)
    if (noo1p) print "time di ip o1d"; else print "time di ip o1d o1p"
    n = int(tend / 1e-12 + 0.5)
    for (k = 0; k <= n; k++) {
      t = k * 1e-12
      tt = t - 37e-12
      # the phase: f throughout, or f up to t2 and f2 after it (continuous)
      if (f2 > 0 && t > t2) ph = 2 * pi * (f * (t2 - 37e-12) + f2 * (t - t2))
      else ph = 2 * pi * f * tt
      if (stop > 0 && t >= stop) ph = 2 * pi * f * (stop - 37e-12)
      i = a * sin(ph)
      o = b * sin(ph + 2 * pi * f * 20e-12)
      if (noo1p) printf "%.6e %.9e %.9e %.9e\n", t, i, 1.5 + i / 2, o
      else printf "%.6e %.9e %.9e %.9e %.9e\n", t, i, 1.5 + i / 2, o, 2.0 + o / 2
    }
  }' > "$W/$out"
}
value() { awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$1"; }
near() {  # got want tolerance
  awk -v g="$1" -v w="$2" -v t="$3" 'BEGIN{d = g - w; if (d < 0) d = -d; exit !(g != "" && d <= t)}'
}
check() {  # case figure want tolerance
  local got; got=$(value "$W/$1.out" "$2")
  if near "$got" "$3" "$4"; then pass=$((pass + 1))
  else fail=$((fail + 1)); echo "FAIL $1: $2 = '$got', want $3 +- $4" >&2; fi
}
ok() {  # case table: must succeed
  if bash "$MEASURE" "$W/$2" > "$W/$1.out" 2> "$W/$1.err"; then pass=$((pass + 1))
  else fail=$((fail + 1)); echo "FAIL $1: ring_measure failed: $(cat "$W/$1.err")" >&2; fi
}
refused() {  # case arguments...: must fail
  if bash "$MEASURE" "$@" > "$W/refused.out" 2> "$W/refused.err"; then
    fail=$((fail + 1)); echo "FAIL $1: ring_measure accepted it: $(tr '\n' ' ' < "$W/refused.out")" >&2
  else pass=$((pass + 1)); fi
}
cycles_in() {  # case lo hi
  local c; c=$(value "$W/$1.out" cycles)
  if [ -n "$c" ] && [ "$c" -ge "$2" ] && [ "$c" -le "$3" ]; then pass=$((pass + 1))
  else fail=$((fail + 1)); echo "FAIL $1: cycles = '$c', want $2 to $3" >&2; fi
}

wave f7.txt
ok f7 f7.txt
check f7 f_top_ghz 7.0 0.0005
check f7 i_swing_mv 300 1
check f7 o1_swing_mv 350 1
check f7 f_top_drift_mhz 0 0.5
cycles_in f7 20 21

wave f14.txt -v f=14e9
ok f14 f14.txt
check f14 f_top_ghz 14.0 0.001
cycles_in f14 41 42

wave halfi.txt -v a=0.15
ok halfi halfi.txt
check halfi i_swing_mv 150 1
check halfi o1_swing_mv 350 1
wave smallo.txt -v b=0.2
ok smallo smallo.txt
check smallo i_swing_mv 300 1
check smallo o1_swing_mv 200 1

wave up.txt -v f2=7.07e9
ok up up.txt
check up f_top_drift_mhz 47 8
wave down.txt -v f=7.07e9 -v f2=7e9
ok down down.txt
check down f_top_drift_mhz -47 8

wave stop.txt -v stop=4e-9
refused stopped "$W/stop.txt"
wave latestop.txt -v stop=4.7e-9
refused late_stop "$W/latestop.txt"
wave small.txt -v a=0.08
refused small "$W/small.txt"
wave o1small.txt -v b=0.08
refused o1_small "$W/o1small.txt"
wave slow.txt -v f=1.5e9
refused slow "$W/slow.txt"
wave noo1p.txt -v noo1p=1
refused no_o1p "$W/noo1p.txt"
: > "$W/empty.txt"
refused empty "$W/empty.txt"
refused missing "$W/absent.txt"
sed '3000s/[0-9]e-/x-/' "$W/f7.txt" > "$W/garbled.txt"
refused garbled "$W/garbled.txt"
wave short.txt -v tend=4e-9
refused short "$W/short.txt"

echo "test_ring_measure: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
