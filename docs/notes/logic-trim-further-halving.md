# logic: the trim's bound at ff's steps, and the further halving that 2,000 ppm needs

**Seen.** harx_seq's bound at ff's steps on the drawn ring (1,689 / 1,535 ppm up / down) was
1,076 ppm (2u - d - d / 2, a two-pulse bracket's far side, in its worst alignment): past the
specification's 1,000 ppm (`trim_bound_ff`). With the up switch's charge, which a half pulse
carries whole (tb_sweep's new +qup, +qdn: +12.5 / -1.5 % of a step at ff from cp.txt and
lf.txt), it is 1,087 ppm. GAIN_INIT_X8 = 48 made 12 eighths a fine count, so an unlearned
reading of +-1 sent two pulses, into such a bracket.

**Fix.** Only a one-pulse bracket ends the trim (a sign change after a longer train goes on
trimming), and GAIN_INIT_X8 = 44 is the largest start that sends one pulse for a reading of
+-1. The one-pulse bracket's bound with the switch charges: tt 705, ss 502, ff 950 ppm
(harx_seq's header), every hand-over within 977 ppm by construction.

**2,000 ppm.** A one-pulse bracket of 2,000 ppm leaves at least 1,000 ppm to any single move:
one more count is needed. HALF_COUNT = 1 gives it (a count after the half pulse, then a
quarter pulse of half a clk_word period: at most 800 ppm at 2,000 / 2,000 with +20 / -2 %),
and its lock time does not fit: it adds a fine count (6.6 us) to every bracket's end. This
sequencer with HALF_COUNT = 1 (a copy of the tree, the logic bench built there): the logic
bench's ff.lock_band_7 and ff.trim_step_1000 did not lock within 40 us (2 failures in 90
cases), and the sweep's 570 runs (sweep.sh's and sweep.sh 2000's steps) left 24 without lock,
every hand-over within 899 ppm, 2,000 ppm's too. HALF_COUNT is 0: `sweep.sh 2000` stays a
listed miss (tests/known-misses).

**Lock time, still open.** The training's worst runs end near the 40 us time-out, and which
runs cross it shifts with any change that moves the counts' phases. On the sweep with the
switch charges (570 runs: sweep.sh and sweep.sh 2000), the sequencer before these mends
locked every run (at most 6,040 cycles) and its bound at 2,000 / 1,626 ppm failed nowhere by
chance; the same sequencer with only tr_virt_q mended (docs/notes/logic-trim-band-reading-
learned.md) missed 2 (one time-out, one hand-over at 1,186 ppm, 2,000 / 1,626): the wrong
learning from the band's bound had sped the fine trim up. Trials on that set: GAIN_INIT_X8 32
(977 ppm a pulse) left tt.trim_step_480 and 560 of the logic bench without lock in 40 us
(creeping one pulse a count); 44 with SETTLE 64 missed ss.trim_step_1600 from start band 0
(40.5 us). This sequencer (GAIN_INIT_X8 44, SETTLE 36, the learned gain kept from the longest
move): the logic bench 0 failures in 90 cases; sweep.sh 4 of 494 runs without lock (837 /
677 ppm, ss's steps, at tables x0.98 and x1.12; 640 ppm at x1.08 and x1.12), each a fine trim of
five counts (a reading of +1 or -1 at a ring already within 977 ppm, then a creep or an
overshoot); hand-overs within 863 ppm; sweep.sh 2000: 1 of 76 without lock, within 921 ppm.
`logic.sweep` is a listed miss. The model bench with this sequencer (`signoff sim
signoff/harx.toml model --corner tt`, then ss, then ff: the model on each corner's own
block runs, made in the same run): lock_time 26.9 / 36.4 / 34.3 us, trim_error 856 / 308 /
500 ppm at tt / ss / ff (ss's worst from start band 0, 36.4 us). Not done: a fine trim that needs fewer counts (a bisection on
the bracket a train makes, or a first fine count of W_FINE / 2), which would also make room
for the further halving.
