# logic: with fixed trim gains the lock took up to 60 us

**Seen.** The first sequencer, with the documented gains (coarse 4, halving on each sign change;
fine 1), in the sweep of tests/logic/seq (Icarus, the behavioural ring; pulse steps 560 to
1200 ppm, the tt band table times 0.94 to 1.12, start bands 0 and 7, 100 runs): lock after up to
9,403 clk_ref cycles (60 us) at 560 ppm a pulse, 6,461 (41 us) at 640, against the 40 us of the
row lock_time. Gains 6 and 1.5, fixed, with the fine trim's bracket
(docs/notes/logic-fine-trim-dither.md): 7,121 at worst.

**Cause.** A pulse moves the ring by 560 to 1200 ppm (3.2 to 3.7 mV at a Kvco of 1.0 to
1.6 GHz/V), and a count of W_COARSE stands for 3906 ppm: the right gain is 3.3 to 7 pulses a
count. A fixed gain undershoots at one end (several trains to close the error) and overshoots at
the other (the halving then costs counts); each fine count costs 1,042 cycles.

**Fix.** harx_seq learns the gain from the ring: after a train of P pulses that moved e by
D >= 4 counts, the gain is P / D (8 P / D in eighths, a 10-cycle division); without such a
measurement a sign change halves it; into TRIM_FINE it is divided by W_FINE / W_COARSE = 4. The
band search's last count, doubled, gives the first coarse train, which saves a coarse count.
With the bracket of docs/notes/logic-fine-trim-dither.md the same sweep gives at most 6,116
cycles (39.1 us), mean 3,867 over 285 runs (docs/logic.md). The worst runs still lose two or
three fine counts to readings of +1 or -1; the margin to 40 us is thin there.
