# frontend: rsil moves by -32 % / +49 % over the corners

**Seen.** Sized to 50 ohm at tt, an rsil termination measured 34.8 ohm at ff (-40 C) and
74.0 ohm at ss (125 C); the CTLE's rsil degeneration R_E (269 ohm at tt) measured 184 ohm (ff)
and 400 ohm (ss). The CTLE's DC gain then moves from +1.8 dB (ff) to -2.7 dB (ss) a stage,
and the lane's eye is smallest at ss (295 mV, 0.65 UI against 463 mV, 0.81 UI at tt).

**Cause.** The kit's rsil corners are 6.02 / 7 / 7.98 ohm/sq (14 %), and its temperature
coefficient is 3100 ppm/K; signoff's ss corner is hot (125 C) and ff cold (-40 C), so sheet and
temperature add: +49 % and -32 %. rppd is 234 / 260 / 286 ohm/sq with 170 ppm/K: -9 % / +10 %.

**Fix.** The termination is rppd (45.6 / 50.0 / 54.9 ohm). R_E stays rsil, as the block plan
has it; its spread is taken in the sizing: R_E = 270 ohm keeps the first stage's boost inside
7 to 9 dB at every corner (7.96 ff, 8.35 tt, 8.79 ss), because the peak gain also falls at ss
(slower, hotter devices) and rises at ff. The second stage, with the heavier PD load, reaches
6.85 dB at ff. A degeneration in rppd would hold the DC gain within about 1 dB.

**Later.** An R_E of rsil + rppd + rsil (docs/notes/frontend-ctle-degeneration-spread.md) opens
the ss eye in the model: the rsil's spread gives the most boost at ss, where the eye wants the
least. It waits for the lane's numerical stop.
