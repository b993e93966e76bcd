# model: a bang-bang limit cycle without an integral path creeps

**Seen.** The unit test of the loop's dither (model/tests/test_loop.cpp: a step of s = 0.8 ps
a period, a delay of D clock periods from decision to pump, C1 = 1 uF so no integral path, a
1010 pattern) read 3.19 ps peak-to-peak at the Q edges for D = 1 against (2D + 1) s = 2.4 ps,
and 4.78 ps against 4.0 ps for D = 2, over 2,000 periods.

**Cause.** The textbook (2D + 1) s holds cycle by cycle, but the pump switches a fixed time
after each decision, so the times spent at the high and the low frequency are sums of unequal
periods: the limit cycle's centre creeps, by about 0.01 ps a cycle here, and every 80 cycles or
so it re-centres by one step; a window that holds such a jump reads (2D + 2) s. A tuning curve
linear in frequency adds a creep of its own (equal times up and down then do not average to the
centre period).

**Fix (the test).** A tuning curve whose period is linear in vctl, with knots at the loop's two
levels, and the dither taken as the median over windows of ten limit cycles: 2.4 and 4.0 ps
within 10 %. In the slice the integral path through C1 takes up the creep; the test removes it
only to check the step and the delay against their equation.
