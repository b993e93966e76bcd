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
