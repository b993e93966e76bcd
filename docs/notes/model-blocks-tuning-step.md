# model blocks: the ring's frequency moves with the transient's largest step

**Seen.** The tuning run of band 4 at vfine 1.2 V (benches/model/model.sh's ring deck, tt, the
ring with its lane loads, 3.5 ns, f from I's rising crossings over 1.5 to 3.5 ns by harx-meas
freq), run three times outside the bench with only the largest step changed:

| largest step | points | CPU (light load) | f |
|---|---|---|---|
| 1 ps | 3514 | 29.3 s | 5.22929 GHz |
| 2 ps | 1765 | 21.6 s | 5.22824 GHz (-200 ppm) |
| 5 ps | 716 | 8.9 s | 5.22077 GHz (-1630 ppm) |

The accuracy control never took a step below the bound: the step is the bound everywhere.

**Cause.** ngspice's default trapezoidal integration shortens an oscillator's frequency by
about (w h)^2 / 12 for a step h: the three runs fit f(h) = f0 (1 - c h^2) with c = 67 ppm/ps^2
(f0 5.2296 GHz), which predicts -1670 ppm at 5 ps. At 2 ps the tuning table reads about
270 ppm low at 5.2 GHz and about 640 ppm low at 8 GHz (the error grows as f^2).

**Consequence.** The block runs keep 2 ps, the bound of benches/lane/lane.sh's own tuning
decks (1 ps would cost about 35 % more of the bench's largest share). The lane's main
transient runs with a 5 ps bound, so its ring runs about 0.14 % (1400 ppm) slower than the
tuning table at the same band and fine voltage: more than the 1000 ppm hand-over window that
the trim aims for. Pushing takes differences of runs with the same step, which cancel it.
