#!/usr/bin/env bash
# Writes the two model tables of this folder, tuning.txt and pulse.txt, which were written for
# the logic's bench (benches/logic/) and the model's unit tests, not by a block run. The key
# files beside them (cp.txt, lf.txt, pushing.txt, pulse_info.txt, ctle.txt, jitter.txt) are
# typed in and carry the same statement in their headers. Run from this folder:
#   bash make_tables.sh
# The figures are plausible typical-corner values of harx's blocks (their circuit headers and
# block benches), not results: the bench needs a slice that trains and locks, and a known one.
set -euo pipefail
cd "$(dirname "$0")"

# tuning.txt: eight bands, eleven fine voltages each from 0.7 to 1.7 V. Band b runs at
#   f = F_b * (1 + 0.27 d - 0.06 d^2),  d = vfine - 1.2 V,  F_b = 4.75 GHz * 1.095^(b - 3),
# so Kvco is 1.6 GHz/V at 0.7 V and 1.0 GHz/V at 1.7 V in band 3, band 0 starts at 3.1 GHz and
# band 7 ends at 7.6 GHz; 5 GHz lies in band 3 at 1.40 V and band 4 at 1.06 V.
awk 'BEGIN {
  print "band vfine f_hz swing_v"
  for (b = 0; b < 8; b++)
    for (k = 0; k <= 10; k++) {
      v = 0.7 + 0.1 * k; d = v - 1.2
      f = 4.75e9 * 1.095 ^ (b - 3) * (1 + 0.27 * d - 0.06 * d * d)
      printf "%d %.3f %.6e 0.30\n", b, v, f
    }
}' > tuning.txt

# pulse.txt: one 100 ps bit of the CTLE pair's output less its all-low level, from the bit's
# start at the driver: p(t) = 0.70 V * (g(t - 3.45 ns) - g(t - 3.55 ns)) with the edge response
#   g(t) = 1 - 0.85 (1 + t/22 ps) e^(-t/22 ps) - 0.15 e^(-t/250 ps)  (t >= 0; 0 before),
# a fast two-pole edge with a 15 % slow tail (the channel's loss the CTLEs leave), 1 ps steps
# over 0 to 7 ns.
awk 'function g(t) { return t <= 0 ? 0 : 1 - 0.85 * (1 + t / 22e-12) * exp(-t / 22e-12) - 0.15 * exp(-t / 250e-12) }
BEGIN {
  print "time v"
  for (i = 0; i <= 7000; i++) {
    t = i * 1e-12
    printf "%.6e %.9e\n", t, 0.70 * (g(t - 3.45e-9) - g(t - 3.55e-9))
  }
}' > pulse.txt
