# logic: the sequencer could retry for ever without cal_fail

**Seen.** With a phase loop that always drags the ring to +5 % once it takes over, 3.2 ms of
simulation gave 90 hand-overs and cal_fail stayed 0 (a live-lock test of harx_seq).

**Cause.** After eight failed hand-over counts the sequencer went back to the band search, a
loss of lock did the same, and the trim's budget (TRIM_MAX, 48 counts) started again at each
search: nothing bounded the training as a whole, although cal_fail is meant to cover a
time-out.

**Fix.** One time-out for the whole training: every clk_ref cycle of START, BAND, the trims and
HANDOVER since the last restart counts, across retries and searches; LOCKED pauses it; at 6,250
cycles (the specification's 40 us) it is CAL_FAIL, which stays until a write to CTRL or a
reset. A lock held 6,250 cycles without a break clears the count, so a slice that trained and
later loses lock gets the whole budget again. TRIM_MAX is gone: the time-out ends a trim that
cannot reach. tb_seq's drag case (the ring pulled 5 % off while pd_en is high) now ends in
CAL_FAIL 6,254 cycles after the reset's release; the logic bench's timeout_drag and
timeout_trim_dead give cal_fail 40.04 us after it on the model. The bench's loss-of-lock case
holds lock 40 us before its disturbance, since a loss soon after the first lock retrains within
what is left of the first budget.
