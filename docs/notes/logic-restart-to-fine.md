# harx_seq: a restart inside the coarse trim's last CALC kept its hand-on to the fine trim

**Seen** (a reading of rtl/harx_seq.sv, not a failing run). `to_fine_q` is set when the coarse
trim ends on a count that needs no train of its own (the last train's gain goes on to
TRIM_FINE) and is cleared only inside CALC's train step. The restart branch (a CTRL write, or a
fresh start after the training's time-out) cleared every other state of the trim but not
`to_fine_q` nor `pulse_half_q`. A restart during those 14 CALC cycles would have left
`to_fine_q` at 1, and the next training's first train, from the band search, would have gone
straight to TRIM_FINE with the ring up to 12.5 % off and no coarse trim.

**Fix.** The restart branch clears both. No case of the bench or of tb_seq restarts inside that
window, so none failed before the fix or after it (logic bench 0 failures in 84 cases; CTest
logic and model 44 of 44); no case for the window was written.
