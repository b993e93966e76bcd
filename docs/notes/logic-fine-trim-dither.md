# logic: the fine trim dithered between e = +1 and e = -1 and never handed over

**Seen.** In the sequencer's sweep (Icarus, harx_seq and harx_freq_count against the behavioural
ring of tests/logic/seq, 640 ppm a pulse, the tt band table times 1.10, start band 0) the ring
reached 5.002 GHz (+402 ppm) and 4.9986 GHz (-275 ppm), one pulse apart, and the fine counts
(W_FINE = 1024) read 1025 and 1023 in turn for 26 counts: no hand-over after 30,000 cycles, both
points within the 977 ppm that e = 0 stands for.

**Cause.** A count is within one edge of W x f / f_target: at +402 ppm (0.41 edge) it reads 1024
or 1025 depending on the phase of fdiv at the window's start. A pulse (640 ppm) is finer than a
count (977 ppm), so the rule "e = 0 or trim" can step back and forth over the target; the bench's
phases repeat from count to count (as a model's can), and e = 0 never came.

**Fix.** A nonzero e always has the sign of the ring's error, so two fine readings of opposite
sign bracket the target within the pulse train between them. harx_seq hands over on e = 0, or on
a sign change after a train of one pulse (within one step; one pulse back if the earlier reading
was the smaller) or of two (one pulse back, to the step between). The hand-over error is then
below 977 ppm (e = 0) or below one pulse step (the bracket). The same case now hands over after
three fine counts. The bound is one pulse step: at 1200 ppm a pulse the sweep saw 1061 ppm once
(docs/logic.md).
