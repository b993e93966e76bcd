# Logic: lock took 40.1 us at ss with a 128-cycle band window

**Seen.** The link model on the ss block runs (harx-model, tables of build/signoff/h3ss, rtl/
with W_BAND = 128) printed lock_us = 40.12 against the row lock_time's 40 us: from start band 0
the search made eight band counts to reach band 7, where 5 GHz lies at ss (band 7 reaches 5.94
GHz at 1.7 V there), each 16 settle cycles plus 128 counted.

**Cause.** The band search is linear from the start band, and at ss the target sits in the last
band: the far start band pays 8 x 144 cycles (7.4 us) before the trim begins. A count of 128
cycles resolves 0.8 % of the frequency, far finer than the band steps (7 to 10 %) need.

**Fix.** W_BAND 64 (1.6 % a count): the same model run gives 35.6 us at ss (start band 0) and
28.9 us at tt; the sequencer's sweep (tests/logic/seq/sweep.sh) gives at most 5,962 cycles
(38.2 us, was 6,116). The first coarse train still comes from the band's count, scaled by
W_COARSE / W_BAND = 4.
