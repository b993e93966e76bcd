# Lane at ss on the rsil + rppd + rsil CTLE: clock wander and model agreement near their rows

**Seen.** `signoff sim signoff/harx.toml lane --corner ss` on the CTLE with R_E = rsil + rppd +
rsil (commit b1d96b8's netlist; harx_cml2cmos still the two-Vbe cell of that commit), schematic,
2026-12-20, 23:26 to 00:22 UTC beside four other sessions' runs (56 minutes of wall, 2,953 CPU s
for the whole command; the lane's decks 2,387 CPU s, 3.51 CPU s a bit, its Sparse operating
point 198 s): 0 / 504 and 0 / 60, eye 357.2 mV / 0.689 UI (the rsil CTLE: 299.4 / 0.592),
energy 10.83 pJ/bit, least Vce margin 0.284 V, hand-over band 7 at 1.02846 V; but clock_wander
0.176 UIpp against the row's 0.2 (rsil CTLE 0.158) and model_agreement 18.38 % against 20
(5.7 %): the same figures, to the digit, as the lane run on a copy with this R_E before.

**The eye.** The model's eye is the PRBS7 eye of one pulse response superposed (0.816 UI at
ss, model bench of the same netlist); the pulse of a limiting pair does not superpose
(superposition's check, the pulse summed one UI apart: 25.8 % over a UI's phases at ss, 13.2 %
at tt, 30.1 % at ff). The same front end in a transient (bench ctle_eye: channel, pads, both
stages, the PD's data pairs, no clock, no ripple, its own simple eye measure) opens 0.73 UI at
ss, and the lane 0.689 UI: about 0.09 UI of the gap is superposition's, about 0.04 UI the
lane's own (the sampling latches' clocks and kickback, the package and the 25 mVpp ripple, and
harx-meas eye's definition against ctle_eye's). At tt the model is 0.907 UI against the lane's
0.786 (15.5 % on a copy of this R_E), at ff 0.905 against 0.864 (4.8 %). With the rsil CTLE
the ss figure was 5.7 % with the model below the lane (0.558 against 0.592); why the sign
turned with this R_E was not analysed.

**The wander.** The model on the same block runs puts the recovered clock's wander at ss at
0.216 UIpp from the lane's start (median 0.202, worst 0.228 over 16 releases 12.5 ps apart),
at ff 0.182, so the lane's 0.176 is one draw of a figure whose spread reaches past the row.
The bang-bang loop's dither ((2D + 1) df / f^2, docs/notes/lane-perturb-wander-ss.md: latency D
and step df = Icp R1 Kvco) sets it; the CTLE only moves which transitions the PD sees and
their crossings. The loop's margin at ss was already about a 4 ps step's effect on the rsil
CTLE (0.158 against 0.206 UIpp).

**Not done.** No change of the circuit or of the model's inputs was made for either row: the
agreement is a limit of the model's front end (a superposed pulse), whose fix is a front end
in the model that holds for a limiting pair (docs/notes/model-jitter-tolerance.md, attempt 3's
next step); the wander belongs to the loop's sizing (harx_cp, harx_loop_filter, the ring's
Kvco), sized on the model at every corner with margin. The lane at tt on this R_E and on the fixed
harx_cml2cmos (00:23 to 01:09 UTC, 46 minutes of wall, 2,980 CPU s for the command, the decks
2,019 CPU s, 2.97 a bit): 0 / 504, word 0 / 60, eye 468.6 mV / 0.786 UI, wander 0.130 UIpp,
model agreement 15.41 %, energy 13.29 pJ/bit, least Vce margin 0.205 V, hand-over band 4 at
1.05587 V. ff was not run in this session (the perturbed-lane pass had it: 0 / 504, 512.1 mV /
0.864 UI, wander 0.131).
