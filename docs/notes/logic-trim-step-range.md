# Logic: the trim's pulse steps at the corners reach 483 to 1,582 ppm, past the range the sweep held

**Seen.** With the tables of commit c0dac3f (tests/cases/model_tt, _ss, _ff, from the block
runs with the shorter tuning windows and the linear driver edges), the logic bench failed one
check in 84: ss.trim_step_1200 from start band 7 handed over at 1,130 ppm in band 5. The case
had scaled the pump's trim steps so that the larger moves the ring 1,200 ppm at the hand-over
of a free training from start band 3, which at ss ends in band 6 at 0.905 V (Kvco 0.78 GHz/V);
from start bands 0 and 7 the ss training ends in band 5 near 1.387 V, where the curve is 1.45
GHz/V steep: the same scaled steps moved the ring about 2,140 ppm there, past the 1,200 ppm the
case names (the sequencer's bracket bound is half a step and more, harx_seq's header).

**Cause 1 (the case).** The step was scaled at another start band's hand-over. **Fix:** each
start band's case scales the steps at the hand-over of a free training from that start band
(the band search ends before the fine trim, so the scaled training ends in that band; the bench
notes it if not). 0 failures in the 84 cases after it.

**Cause 2 (the range).** harx_seq's header and tests/logic/seq/sweep.sh said the corners give
560 to 1,200 ppm a pulse. The tables' own figures (cp.txt's trim steps times the tuning table's
slope at the hand-over, as the bench computes it): tt 3.70 / 3.17 mV up / down at band 3's
1.58 GHz/V, 1,169 / 1,002 ppm; ss 3.11 / 2.52 mV, 483 / 391 ppm at band 6's 0.78 GHz/V (the
model's hand-over from reset) and 900 / 729 ppm at band 5's 1.45 GHz/V; ff 4.48 / 4.07 mV at
band 0's 1.77 GHz/V, 1,582 / 1,438 ppm. Neither table changes the pump or the curves' slope
much from 73fead9's, so the range was already past the sweep's in that commit.
**Fix:** the sweep runs 480, 1,600 and ff's 1,580 / 1,440 ppm besides its seven steps (380 runs,
83 s): every run locks within 6,030 cycles and hands over within 898 ppm (1,580 / 1,440: 843
ppm; 1,600: 819; 480: 614). The logic bench gains trim_step_480 and trim_step_1600 (90 cases,
0 failures).

**Open.** harx_seq's bracket bound at ff's steps, 2u - d - d / 2 with u = 1,582 and d = 1,438
ppm, is 1,007 ppm in its worst alignment: by construction the trim is 7 ppm short of the
specification's window at ff (no run of the sweep or the bench met that alignment; the model's
trim error at ff is 604 ppm). Mends not made: a third count in that side of the bracket, or a
trim current at ff nearer tt's (harx_cp's trim step spreads from 3.11 mV at ss to 4.48 mV at
ff), each to be weighed against ss's lock time (36.5 us of 40 in the model).

**Since (the drawn ring's extraction).** The tables made again from the block runs of commit
2240653 (the ring as extracted), then again from those of 647b173 (R1 15 % shorter:
docs/notes/lane-clock-wander-extracted-ss.md; the steps within 0.3 % of 2240653's, the same
hand-overs; tests/cases/model_*): the hand-overs are tt band 4 at 1.27 V
(1.648 GHz/V; 3.70 / 3.17 mV: 1,219 / 1,044 ppm), ss band 7 at 1.23 V (1.345 GHz/V; 3.11 / 2.52
mV: 837 / 677 ppm), ff band 1 at 1.29 V (1.884 GHz/V; 4.48 / 4.07 mV: 1,689 / 1,535 ppm). The
sweep runs 1,690 / 1,535 too (418 runs: every run locks within 6,030 cycles and hands over
within 898 ppm; 1,690 / 1,535: 824 ppm); the logic bench on the new tables: 0 failures in 90
cases. harx_seq's bound at ff's steps is now 2u - d - d / 2 = 1,076 ppm, 76 ppm past the window
in its worst alignment (still open as `trim_bound_ff`; the model's ff trim error on the
extraction is 675 ppm, 707 with R1 at 200 ohm).
