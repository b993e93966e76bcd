# Model: no jitter tolerance at ss and ff

**Seen.** The link model on the corners' own block runs (the lane bench's runs of the
integration, build/signoff/int_tt, int_ss and int_ff) printed jtol_uipp = 16 at tt (the top of
its search: the loop tracks 4 MHz of SJ), and 0 at ss and at ff, against the row
jitter_tolerance's 0.15 UIpp. At ss the trial without any SJ already fails: the sampling
instant spreads -0.21 to +0.25 UI about the eye's centre against a half eye of 0.233 UI (the
PRBS31 eye of the pulse response at ss, 0.47 UI). At ff, +100 ppm holds 3.3 UIpp, but -100 ppm
fails without SJ (-0.33 to +0.27 UI against a half eye of 0.358 UI, estimated BER 6e-9).

**Cause.** The bang-bang loop's dither, not the SJ: the step (Icp R1 Kvco, 54 to 61 MHz) times
the loop's latency (0.36 to 0.56 ns) and the pattern-dependent crossings of the sampler input
(whose eye is 0.59 UI at ss against 0.90 at tt, from the same pulse response) spread the
sampling instant over 0.4 to 0.6 UI, where the eye leaves 0.47 (ss) and 0.72 (ff).

**Attempt 1: the loop's sizing** (the same runs as clock wander's attempt 2,
docs/notes/lane-clock-wander.md, on the block runs of build/signoff/h3ss and h3ff, made before
harx_bias's last change): R1, C1 and Icp scaled in the model at ss and ff. At ss no
sizing tried (R1 150 to 300 ohm, C1 27.5 to 100 pF, Icp 100 to 175 uA, the pump's latency
taken away) gives more than 0 UIpp. At ff, C1 45 pF gave 2.5 UIpp, R1 93 ohm with C1 40 pF
1.9, R1 110 ohm with Icp 150 uA 1.7: the ff miss is within the loop's reach, the ss miss is not.

**Attempt 2: the front end's equalisation** (docs/notes/frontend-ctle-degeneration-spread.md).
The CTLE's degeneration R_E was rsil alone, 49 % high at ss and 32 % low at ff, which put the
most boost where the eye wanted the least. Variants of harx_ctle through the model bench's
own pulse deck, on the other block runs of that corner's model bench (signoff sim
signoff/harx.toml model at tt, ss and ff on commit c78255a), then harx-model with the bench's
options: with R_E = rsil 45.5 + rppd 164 + rsil 45.5 ohm the PRBS31 eye of the pulse
response opens to h = 0.392 UI at ss (from 0.233) and 0.428 UI at ff (from 0.358), 0.442 at
tt (0.445), and the loop, unchanged, tracks it: jtol_uipp 16 at tt (the search's top), 14.5
at ss, 16 at ff; with 50 mVpp of ripple 16, 14.8 and 16. At ss the last passing trial's
sampling phase spread -0.34 to +0.26 UI against the half eye of 0.392 (BER 1e-19 or less).

**Result of attempt 2.** Met in the model at every corner on that front end, and the
transistor lane carried it at tt and ss (Sparse) and at ff (KLU), but no one lane bench ran it
at all three corners: the lane's numerical stop (docs/notes/lane-ff-bias-timestep.md) met it
at ff under Sparse and at tt under KLU. The committed harx_ctle keeps the rsil R_E, on which
the model's tolerance is 16 / 0 / 0 UIpp (tt / ss / ff, docs/plots/jtol.png).

**State.** Open, attempt 2 of three. Next (attempt 3): the lane's numerical stop found and
removed, then the CTLE variant of attempt 2 into the lane bench at every corner.
