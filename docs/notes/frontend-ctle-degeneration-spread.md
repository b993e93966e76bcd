# frontend: the CTLE's rsil degeneration left no jitter tolerance at ss (a fix tried, not kept yet)

**Seen.** The link model on the ss and ff block runs of the model bench (signoff sim
signoff/harx.toml model, one corner at a time) printed jtol_uipp = 0 at both: at ss the
PRBS31 eye of the pulse response through the channel and the CTLE pair was 0.47 UI (0.59 UI
with the lane's PRBS7), at ff 0.72 UI, against 0.90 at tt; the bang-bang loop then spread the
sampling instant over 0.4 to 0.6 UI (docs/notes/model-jitter-tolerance.md).

**Cause.** R_E, the CTLE's degeneration, was rsil alone (269 ohm at tt): 400 ohm at ss and
184 ohm at ff (docs/notes/frontend-rsil-corner-spread.md). That gave the most boost at ss
(8.79 dB), where the slow, hot pair and the loss of DC gain (-2.7 dB a stage) already leave
the pulse with a long undershoot, and the least at ff (7.96 dB), where the fast pair wants
more. Variants of harx_ctle run through the same pulse deck and the model on each corner's
other block runs (the model bench's ss and ff runs, R_E alone changed):

| R_E at tt | boost ss / ff (dB) | model eye PRBS7 ss / ff (UI) | jtol ss / ff (UIpp) |
|---|---|---|---|
| rsil 269 ohm (the old one) | 8.77 / 7.97 | 0.59 / 0.72 | 0 / 0 |
| rsil 202 ohm | 7.30 / 6.62 | 0.82 / 0.25 | 14.6 / 0 |
| rppd 269 ohm | 7.15 / 9.50 | 0.82 / 0.95 | 15.2 / 16 |
| rppd 250 ohm | 6.80 / 9.12 | 0.82 / 0.90 | 15.3 / 16 |
| rppd 200 + rsil 69 ohm | 7.62 / 9.23 | 0.81 / 0.92 | 14.5 / 16 |
| rppd 180 + rsil 100 ohm | 7.98 / 9.30 | 0.78 / 0.93 | 14.7 / 16 |
| rsil 45.5 + rppd 164 + rsil 45.5 ohm (tried in the lane, below) | 7.48 / 8.82 | 0.82 / 0.86 | 14.5 / 16 |

**Fix tried (commit 949b756).** R_E = rsil 45.5 + rppd 164 + rsil 45.5 ohm (255 ohm at tt), which sets the spread of
R_E between that of rppd and that of rsil: the boost runs 7.50 dB (ss) to 8.81 dB (ff), inside
the 7 to 9 dB of the stretch row ctle_boost, and the ss eye opens from 0.59 to 0.82 UI in the
model (bench ctle_eye: 295 mVppd, 0.65 UI to 354 mVppd, 0.73 UI at ss). An rppd R_E alone opens
ss and ff further but puts the ff boost at 9.5 dB, outside the row.

**In the lane** (signoff sim signoff/harx.toml lane at tt and ss on this harx_ctle, Sparse, the
model's hand-over codes; schematic): tt 0 errors in 504 bits and 0 in 60 word bits, eye
469.1 mV / 0.786 UI (459.6 / 0.769 before), clock wander 0.141 UIpp, model against lane 14.3 %;
ss 0 / 504 and 0 / 60, eye 358.5 mV / 0.690 UI (299.4 / 0.592 before), clock wander 0.191 UIpp,
model against lane 18.3 % (the model's 0.816 UI against the lane's 0.690).

**Not kept yet.** The transistor lane on this harx_ctle could not be carried through at every
corner in one bench: under Sparse the ff lane stopped at 24.86 ns, and under KLU from Sparse's
operating point (the lane bench of commit 16009a0, whole CI run on a clean clone) the tt lane
stopped at 36.06 ns, both on "Timestep too small ... trouble with xfront.xbias.xq1"
(docs/notes/lane-ff-bias-timestep.md); under KLU ff ran to its end (0 / 504, eye 513.1 mV /
0.866 UI, clock wander 0.123 UIpp, model against lane 0.89 %) and ss had reached 47.9 ns
without a stop when that CI run was ended. harx_ctle is back at the rsil R_E, whose lane runs
pass at every corner, until the lane's numerical stop is understood; the variant stays the
front end's fix for the jitter tolerance (docs/notes/model-jitter-tolerance.md).

**Adopted (2026-12-20).** harx_ctle's R_E is now rsil 46.5 + rppd 163.6 + rsil 46.5 ohm
(256.6 ohm at tt, 313.0 at ss, 216.3 at ff: a scratch operating point of the three resistors
at each corner's sheet and temperature). The lane's numerical stops that held it back have not
come again since every HBT sits at a static rise (docs/notes/hbt-static-rise.md): the
perturbed-lane pass carried this R_E at tt, ss and ff (docs/notes/lane-perturb-results.md); the
ss stop at 62.015 ns on the tree of e14ab66 stays unexplained (docs/notes/lane-ss-att2-bias-stop.md).
The model bench on the adopted cell (signoff sim signoff/harx.toml model at tt, ss and ff,
schematic block runs): jitter_tolerance 3.96 / 2.91 / 2.88 UIpp, the stretch with 50 mVpp of
ripple 3.87 / 2.77 / 2.76, ctle_boost 7.83 / 7.30 / 8.47 dB, lock_time 34.0 / 28.4 / 29.9 us,
trim_error 524 / 372 / 890 ppm; the model's PRBS7 eye 0.907 / 0.816 / 0.905 UI; superposition's
check (the pulse summed one UI apart) 13.2 / 25.8 / 30.1 %. The lane's figures on it are in
docs/notes/lane-ss-ctle-att2-margins.md. tools/lane_perturb.sh now carries the former rsil
R_E as its perturbed case (tests/cases/lane_perturb/ctle_rsil.patch).
