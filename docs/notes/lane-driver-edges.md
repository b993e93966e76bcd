# Lane: the driver's raised-cosine edges cost a fifth of the time points

**Seen.** The lane after the start sequence ran at 39 to 43 s/ns at tt and about 70 s/ns at ff
(signoff sim, build/signoff/lane_tt1 and lane2_ff). Copies of the tt and ff lane decks, run to
8 ns outside the benches with `rusage everything`, took 3,596 time points at tt and 2,899 at ff,
about 2.2 ps a point with the largest step at 5 ps.

**Cause.** harx-meas prbs7 wrote each edge as a raised cosine of nine PWL points, 7.5 ps apart.
Every PWL corner is a breakpoint: ngspice lands on it and cuts its next step to a tenth of the
step before, then doubles it back at most once a point, so each corner costs three or four
points, and an edge nine corners.

**Fix.** The edge is a linear ramp, two PWL corners, with the same 20-80 % time of 25 ps (the
ramp lasts 41.7 ps against the raised cosine's 61 ps). The same copies with ramp edges took
2,775 points and 281 s against 3,596 and 320 s at tt (12 % less time) and 2,169 points and
467 s against 2,899 and 552 s at ff (15 % less). The channel (14.25 dB at 5 GHz) rounds either
edge long before the pads, so the sampler sees the same signal; reltol 1e-3 in place of 1e-4
saved 15 % at tt and was not taken (the figures would move), and Gear integration was slower.

**Reverted.** The ramp edges went into one CI run together with a change of harx_bias (a
capacitor on its start-up node), and that run's tt lane stopped at 14.9 ns on "timestep too
small" in harx_bias (docs/notes/lane-ff-bias-timestep.md). To keep the tt and ss lanes on the
runs that had carried their bits (build/signoff/lane2_tt, lane2_ss: raised-cosine edges, the
bias without that capacitor), the edges are back to the nine-point raised cosine; the ramp
waits for a lane run of its own.
