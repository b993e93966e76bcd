# logic: the fine trim handed over up to one pulse step off, past 1,000 ppm

**Seen.** The sequencer's sweep (tests/logic/seq/sweep.sh, Icarus, harx_seq against the
behavioural ring, 100 runs) reported a hand-over error of 1,061 ppm at 1,200 ppm a pulse and
passed: its tolerance was the larger of 977 ppm and the pulse step, not the specification's
1,000 ppm. The model's trim_error at tt had reached 984 ppm in an earlier run.

**Cause.** TRIM_FINE handed over on e = 0 (within 977 ppm) or on a sign change after a train of
one or two pulses, "within one pulse step": one pulse back to the nearer reading, or to the
middle of a two-pulse bracket. A pulse step is 560 to 1,200 ppm across the corners, so a
bracket's end could lie a whole step from the target.

**Fix.** A one-pulse bracket ends with half a pulse (3.2 ns, a falling-edge flop cuts the
pulse in its middle) that corrects the last reading: within half a step, 600 ppm at 1,200 ppm a
pulse. A two-pulse bracket goes one pulse back to its middle and counts there; that count's
sign picks the side, and half a pulse ends it the same way. rtl/harx_seq.sv's header gives the
bound for unequal up and down steps (852 ppm with the up step 16 % above the down at
1,200 ppm). The sweep now judges every run at 1,000 ppm, adds 651 / 560 and 1,200 / 1,032 ppm
up / down, and gives at most 898 ppm (an e = 0 end) over 266 runs.
