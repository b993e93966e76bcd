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

**State after attempt 2.** Open. The estimate itself was then found to be a cliff (attempt 3).

## Attempt 3: the statistical estimate

**Seen.** The estimate of attempts 1 and 2 passed when the sampling instant's extremes plus 5
to 7 sigma stayed inside h, the hard half-edge of the noise-free eye's worst bit, put under
every bit, with the ring's jitter counted twice (simulated in the instant and added again
into sigma). On the bench tables (tests/cases/model) it predicted 9.2e-4 on a 0.51 UI eye over
500,000 bits where the model's own decisions (0.7 ps RJ) made 3 errors (6e-6); a new seed moved
the zero-SJ estimate from 6e-9 to 4e-5; with the search's top raised the tables gave 21.4 UIpp
at 4 MHz. The figure could only be 16 (the top) or 0.

**Cause.** One worst-case margin for all bits, and a sigma that held a jitter already in the
instant: the estimate jumped from 0 to far above 1e-12 as soon as the instant's extremes met
the worst bit's edge, whatever the bits in between.

**Fix (model/analysis.hpp, MarginEstimate; model/run.hpp, tolerance_trial).** Every decided
bit gets its own margins: from the simulated sampling instant (the ring's jitter, the loop's
dither, the offset and the ripple in it) to the crossings of 0 V of the noise-free sampler
input (that bit's pattern and its neighbours' at their starts without RJ, with the SJ
displacement and the offset), on either side; a side with no crossing within 2 UI (a run of
equal bits) counts 2 UI. Each side's term is Q(delta*/sigma): delta* is the shift of the
crossing's main edge that brings the crossing onto the instant, found on the step response
itself (the margin exactly for a lone edge), sigma = rj x sqrt(1 + the other edges' slopes
there squared over the main edge's). Only the data's RJ enters sigma. The mean over a count
of decided bits (--jtol-bits, 500,000) must be <= 1e-12, with no slip; a trial stops once it
has failed for certain (a slip, or a sum above 1e-12 x the count). The search runs up to 64
UIpp and prints "at least" (a comment line; the figure is the top) when it passes there;
jtol_ripple_stretch_uipp is the same search at --ripple-stretch-vpp from the same locked
states.

**Known-answer test (ctest model.estimate, about 7 s of CPU).** The bench tables, locked at
+100 ppm with the ring's jitter and 25 mVpp of ripple, no SJ, the data's RJ raised: at 12 ps
over 300,008 bits the model's own decisions counted 90 errors (3.0e-4), the estimate 2.83e-4
(ratio 0.94); at 10 ps over 1,200,008 bits 34 errors (2.83e-5), the estimate 2.81e-5 (ratio
0.99). A scan of 200,008 bits a point from 9 to 14 ps put the ratio between 0.92 and 1.18.
The first form of the estimate (each crossing's own first-order sigma, without the main edge's
exact shift) read 0.73 to 0.79 of the count at 10 to 14 ps; with sigma = rj alone, 0.43 to 0.53.
test_analysis checks the margins exactly on a clean edge (40 and 60 ps, a run of two bits out
to 160 ps, an instant 10 ps before its bit's crossing: 1 - Q(1)), so that a factor of 2 or a
sign slip in a margin fails.

**Seen with it: the bench tables' three seeds do not agree within 10 %.** harx-model on the
bench tables with the bench's options (--vdd 1.2, the tt stimulus), seeds 1, 2 and 3:

| bits a trial | seed 1 | seed 2 | seed 3 | CPU of one run |
|---|---|---|---|---|
| 200,000 | 19.44 / 20.0 | 24.5 / 23.94 | 20.0 / 18.81 | 39 to 45 s |
| 500,000 (the default) | 19.44 / 20.0 | 16.69 / 16.88 | 11.94 / 12.44 | 73 to 112 s |
| 1,000,000 | 15.44 / 14.81 | 16.56 / 16.75 (a run before the trial was cut into 2000-bit steps and learned to stop at a certain failure) | 11.19 / 12.44 | 149 to 187 s |

(jtol_uipp / jtol_ripple_stretch_uipp, UIpp.) On these tables the tolerance is set by the
loop's tracking, not by the eye's mean: the trial just above each figure fails with slips and
decision errors or with a mean of 1e-11 to 1e-4, its first bad bit within 64 bits of a run of
8 to 20 equal bits (the comment line gives the bit and the run). Seeds 2 and 3 both fail near
bit 243,000 to 245,000, seeds 1 and 3 near bit 758,000 to 767,000 at 1,000,000 bits (the SJ,
the ripple and the offset are the same in every seed; the seed rule (seed % 127) + 1 starts
PRBS31 from registers 2, 3 and 4). The figure is the amplitude at which the worst run met
near the SJ's steepest slope breaks the loop, so it falls as a trial meets longer runs (a run
of L bits comes once in about 2^L bits) and differs between seeds with the loop's state at
that run. Within about 2 CPU minutes a run (500,000
bits a trial) the seeds spread 11.9 to 19.4 UIpp; at 1,000,000 bits 11.2 to 16.6. Not met
(the count that would make them agree was not found within the CPU allowed); the estimate's
own mean is not the cause (the last passing trials' means are 5e-15 or less).

**The corners (attempt 3's judgement).** The block runs of the committed circuits at tt, ss
and ff (the model bench's blocks at commit 597c90f, run into build/direct_tt, direct_ss and
direct_ff of the block runs' worktree), copied to scratch with the new inputs typed in:
pd.txt 30 / 44 / 23 ps (tt / ss / ff), cp.txt's preset_ohm 400 and latency_dn_s equal to its
latency_s, iq.txt 0 deg with both duties 0.5, cp_vctl.txt flat at cp.txt's currents; then
harx-model with the corner's vdd (1.2 / 1.14 / 1.26 V) and stimulus (100 ppm, rj 0.7 ps, SJ at
4 MHz, ripple 25 mVpp and 50 mVpp for the stretch at 10 MHz), 500,000 bits a trial:

| corner | seed 1 | seed 2 | seed 3 | CPU of one run (s) |
|---|---|---|---|---|
| tt | 19.0 / 19.06 | 17.81 / 16.94 | 11.69 / 12.0 | 86 / 111 / 123 |
| ss | 0 / 0 | 0 / 0 | 0 / 0 | 12 / 12 / 12 |
| ff | 0 / 0 | 0 / 0 | 0 / 0 | 10 / 10 / 10 |

(jtol_uipp / jtol_ripple_stretch_uipp, UIpp, against the row's 0.15.) At tt the figure is the
loop's tracking at a long run of equal bits, as on the bench tables, and the seeds spread the
same way (the trial above each figure fails first within 64 bits of a run of 10 to 20 equal
bits, near bit 165,000 to 171,000 or 242,000 to 245,000). At ss and ff every seed fails already without SJ,
at both offsets: estimated BER 4.4e-10 to 3.1e-5 at ss (seed 1 at -100 ppm with one decision
error of the model's own in its 2008 bits), 7.3e-9 to 1.7e-6 at ff, with no slip. The model
prints the cause beside it: the pulse summed one UI apart (superposition's check) moves by
13 % over a UI's phases at tt, 58 % at ss and 109 % at ff (the front end compresses, as in
attempt 2). The model's sampler input is built by superposing that pulse, so every edge still
inside the step response's table carries that ripple, and each edge's random jitter moves
the input through it: at ff the sigma of a crossing comes to 3.5 to 4 ps against the data's
0.7 ps, and margins of 10 to 17 ps give per-bit probabilities of 1e-6 to 5e-3. The model's
own decisions carry the same sensitivity (the known-answer test holds the estimate to them).
The ripple is superposition's error, not a figure of the transistor front end (the lane was
not run for this).

**State after attempt 3.** The estimate is statistical and checked against the model's own
decisions (factor 0.94 and 0.99 at 3e-4 and 3e-5). Open: (1) the three seeds at tt and on
the bench tables spread 11.7 to 19.0 UIpp, more than 10 %, because the tolerance there is a
tracking failure at rare long runs, which a trial of 500,000 bits meets or misses; (2) ss and
ff read 0 on the committed front end, whose pulse does not superpose (58 % and 109 %); next:
the model's channel made from responses that superpose (for instance an edge response
measured for each edge direction), then the corners judged again. No circuit was changed.

**A linear front end does not serve either (attempt 3, the pulse's amplitude).** The pulse deck
of the same block runs (build/direct_tt, direct_ss, direct_ff of the block runs' worktree)
rerun with the driver at a tenth of its swing (80 mVppd, the line idling at -40 mV a side),
everything else unchanged, and the new harx-model run on the same folders with that pulse in
place of the full one (seed 1): superposition's check falls from 13 / 58 / 109 % to 5.4 / 1.9
/ 4.6 % at tt / ss / ff (the pair is nearly linear there), but the model's PRBS7 eye becomes
0.515 / 0.303 / 0.675 UI, against the lane's 0.769 / 0.592 / 0.884 (CI run of c7c55f8), and the
tolerance 0 / 0 / 14.0 UIpp (tt and ss fail without SJ at an estimated 5e-4 to 2e-3). The
limiting pair's eye is wider than its linear response's: the first stage's limiter squares the
channel's slow edges before the second stage's peaking, which a linear model cannot give. So
the committed front end is judged by a model that holds for neither its large-signal nor its
small-signal pulse.

**State after attempt 3 (the third of three).** jitter_tolerance stays pending with its best
figures (the model on the committed circuits: 11.7 to 19.0 UIpp at tt over three seeds, 0 at ss
and ff). What the analysis shows is a limit of the model, not of the circuit: the model's
sampler input is a superposition of one pulse, which a limiting CTLE pair does not obey at
either swing. The next step, when the specification is built: a front end in the model that
holds for a limiting pair, for instance each transition's crossing time at the sampler input
taken by its preceding bits from a PRBS transient of the transistor front end (the crossings
are what the decisions and the margins use), then the corners judged again before any circuit
changes for this row.
