# logic: the count in a two-pulse bracket's middle pushed the lock past 40 us

**Seen.** With the half-pulse ends of docs/notes/logic-handover-one-step.md, the sweep
(tests/logic/seq/sweep.sh) hit the new 6,250-cycle time-out in one to two runs of 266 (560 ppm,
the tt table times 0.98, start band 0: four fine counts, then the middle count unfinished at
6,254 cycles); the logic bench's trim step of 560 ppm at the typical table locked at 43 us from
start band 0.

**Cause.** The middle count costs a fine count (about 1,050 cycles), and the training around it
wasted others: the band's count (one edge is 1.6 % at W_BAND) read +1 for a ring 0.16 % fast
and its first coarse train, 4 counts of W_COARSE, drove the ring 1.4 % the wrong way; the
last coarse train's gain was not learned (the coarse trim ended before CALC), so TRIM_FINE began
with the initial gain, twice the ring's at 1,200 ppm a pulse; every count waited 16 settle
cycles; and a fine reading of +1 after a two-pulse train that kept e's sign (the count's
rounding at a phase that repeats) sent two pulses again, into another two-pulse bracket.

**Fix.** The band's first train takes (abs(e) - 1) x 4 counts, the error's lower bound (none
for abs(e) <= 1); the last coarse train's gain is learned on the way into TRIM_FINE; settles
after a band step or a train are 4 cycles (the counter's synchroniser), 16 only after the
preset engages; a fine reading of +-1 after a train from the same +-1 gets round(gain - P / 2)
pulses, at least one (the two readings leave the ring within two counts less the train's P
steps). The sweep: lock at most 6,030 cycles (38.6 us), no run failed. A first version sent
one pulse after any train that kept e's sign (5,796 cycles in the sweep), but on the ss tables
it crept from +7 counts' train onward one pulse a count and missed 40 us at a 453 ppm step.
