#!/usr/bin/env bash
# Tests of benches/iq/iq_measure.sh on known waveforms (no ngspice):
#
#   bash benches/iq/test_iq_measure.sh [HARX_MEAS]      (default build/cmake/bin/harx-meas)
#
# The tables are 5 GHz differential sines of 0.3 V amplitude, 1 ps apart, from 0 to 7 ns, di
# rising through 0 V at 37 ps + k x 200 ps; the window 2 to 7 ns (the bench's) holds 25 of
# those crossings, 24 whole cycles.
#   quadrature   dq 50.000 ps behind di: iq_error_deg 0, freq_ghz 5, cycles 24
#   late         dq 51 ps behind: +1.8 degrees (1 ps of a 200 ps period), error 1.8
#   early        dq 49 ps behind: -1.8, error 1.8 (the sign)
#   double       dq 52 ps behind: 3.6 (a factor of 2 on the delay shows)
#   duty         dq's rising crossings 51 ps and its falling ones 49 ps behind (a duty-cycle
#                offset on dq): 0, both edges averaged; its halves +-0.078 (below)
#   swapped      di and dq exchanged: dq 90 degrees ahead, error 180
#   inverted     dq negated: 180
# Each of these must fail (exit non-zero):
#   stopped      the ring stops at 4 ns (di and dq held at +0.3 V and -0.3 V after it)
#   late stop    the same at 6.3 ns, 3.5 periods before the window's end
#   dying        the amplitude decays from 0.3 V with a 1 ns time constant: below 0.1 V in
#                the second half of the window
#   small        0.08 V amplitude throughout (below the 0.1 V level)
#   slow         2 GHz: 10 cycles in the window, below 20
#   q flat       dq held at 0.3 V throughout, di running
#   no dq        a table without the dq column; an empty table; a garbled number
set -uo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
MEAS=${1:-$HERE/../../build/cmake/bin/harx-meas}
MEASURE=$HERE/iq_measure.sh
[ -x "$MEAS" ] || { echo "test_iq_measure: $MEAS is missing (make tools)" >&2; exit 1; }
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
pass=0; fail=0

# wave FILE [awk assignments]: columns time di dq. Parameters: f (Hz), a (V), dr / df (dq's
# delay behind di on its rising / falling half, s), swap, inv, stop (s; 0: never), tau (decay,
# s; 0: none), qflat, noq
wave() {
  local out=$1; shift
  awk -v f=5e9 -v a=0.3 -v dr=50e-12 -v df=50e-12 -v swap=0 -v inv=0 -v stop=0 -v tau=0 \
      -v qflat=0 -v noq=0 "$@" 'BEGIN {
    pi = atan2(0, -1)
    if (noq) print "time di"; else print "time di dq"
    for (k = 0; k <= 7000; k++) {
      t = k * 1e-12
      tt = t - 37e-12
      amp = a; if (tau > 0) amp = a * exp(-tt / tau)
      i = amp * sin(2 * pi * f * tt)
      # dq: a sine whose delay is dr while it rises (cos > 0) and df while it falls
      q1 = sin(2 * pi * f * (tt - dr)); q2 = sin(2 * pi * f * (tt - df))
      qn = (cos(2 * pi * f * (tt - dr)) > 0) ? q1 : q2
      q = amp * qn
      if (stop > 0 && t >= stop) { i = a; q = -a }
      if (qflat) q = a
      if (inv) q = -q
      if (swap) { x = i; i = q; q = x }
      if (noq) printf "%.6e %.9e\n", t, i; else printf "%.6e %.9e %.9e\n", t, i, q
    }
  }' > "$W/$out"
}
run() {  # table: iq_measure's output in $W/out, its exit code returned
  bash "$MEASURE" "$MEAS" "$W/$1" 2e-9 7e-9 20 0.1 > "$W/out" 2> "$W/err"
}
value() { awk -v n="$1" '$1 == n && $2 == "=" {print $3}' "$W/out"; }
near() {  # case figure expected tolerance
  local v; v=$(value "$2")
  if [ -n "$v" ] && awk -v v="$v" -v e="$3" -v t="$4" 'BEGIN{d = v - e; if (d < 0) d = -d; exit !(d <= t)}'; then
    pass=$((pass + 1))
  else
    echo "FAIL $1: $2 = ${v:-missing}, expected $3 +- $4" >&2; fail=$((fail + 1))
  fi
}
ok() {  # case table: must succeed
  if run "$2"; then pass=$((pass + 1)); else echo "FAIL $1: exited non-zero: $(cat "$W/err")" >&2; fail=$((fail + 1)); fi
}
fails() {  # case table: must fail
  if run "$2"; then echo "FAIL $1: passed, must fail" >&2; fail=$((fail + 1)); else pass=$((pass + 1)); fi
}

wave quad.txt
ok quadrature quad.txt
near quadrature iq_error_deg 0 0.02
near quadrature iq_signed_deg 0 0.02
near quadrature freq_ghz 5 0.001
near quadrature cycles 24 0
wave late.txt -v dr=51e-12 -v df=51e-12
ok late late.txt
near late iq_signed_deg 1.8 0.02
near late iq_error_deg 1.8 0.02
wave early.txt -v dr=49e-12 -v df=49e-12
ok early early.txt
near early iq_signed_deg -1.8 0.02
near early iq_error_deg 1.8 0.02
wave double.txt -v dr=52e-12 -v df=52e-12
ok double double.txt
near double iq_error_deg 3.6 0.02
wave duty.txt -v dr=51e-12 -v df=49e-12
ok duty duty.txt
near duty iq_signed_deg 0 0.02
# each half holds one rising pair more than falling ones, or one fewer (12.5 cycles), and
# harx-meas iq weights every pair alike: 1.8 x 1/23 = 0.078 degrees either way
near duty iq_early_deg 0.078 0.005
near duty iq_late_deg -0.078 0.005
wave swapped.txt -v swap=1
ok swapped swapped.txt
near swapped iq_error_deg 180 0.02
wave inverted.txt -v inv=1
ok inverted inverted.txt
near inverted iq_error_deg 180 0.02

wave stopped.txt -v stop=4e-9
fails stopped stopped.txt
wave stoplate.txt -v stop=6.3e-9
fails "late stop" stoplate.txt
wave dying.txt -v tau=1e-9
fails dying dying.txt
wave small.txt -v a=0.08
fails small small.txt
wave slow.txt -v f=2e9
fails slow slow.txt
wave qflat.txt -v qflat=1
fails "q flat" qflat.txt
wave noq.txt -v noq=1
fails "no dq" noq.txt
: > "$W/empty.txt"
fails empty empty.txt
sed '100s/.*/1.0e-10 0.1x 0.2/' "$W/quad.txt" > "$W/garbled.txt"
fails garbled garbled.txt
# a usage error
if bash "$MEASURE" "$MEAS" "$W/quad.txt" 2e-9 7e-9 20 > /dev/null 2>&1; then
  echo "FAIL usage: five arguments accepted" >&2; fail=$((fail + 1))
else
  pass=$((pass + 1))
fi

echo "test_iq_measure: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
