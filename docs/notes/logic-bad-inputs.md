# logic: a stopped clk_ref, a dead ring in hold, a host that rewrites CTRL, the unnamed cause

**Seen** (the design review "before release", item 3; tb_seq's cases refloss, holddead and
rewrite check the mends below and were not run on the code before them, whose ports lack
cal_cause):
- clk_ref stopped inside a trim pulse left tup or tdn high: they were the AND of clk_ref
  flops only, so the pump drove vctl to a rail.
- With loop_mode hold, LOCKED ignored every count, so a dead ring kept `lock` at 1.
- A restart cleared the training's time-out, so a host writing CTRL more often than every
  40 us never saw cal_fail.
- cal_fail did not say which cause fired.

**Fix** (rtl/harx_seq.sv):
- A watchdog on clk_word: clk_ref's toggle flop crosses in two flops; 9 clk_word edges without
  a change (QUIET_MAX 8) hold tup and tdn low until clk_ref toggles again. Limit: the pulse ends
  at most QUIET_MAX + 4 clk_word periods after clk_ref's last edge (44 ns at 272 MHz; 37 ns in
  refloss with the ring at 5 GHz), and only while the ring and dividers run; the pulse under
  way when clk_ref comes back may be cut short.
- A count with N = 0 in LOCKED is a loss in every loop_mode: a new search, which ends in
  CAL_FAIL with NO_COUNT if the ring stays dead (holddead: lock 0 at the next count).
- A restart clears the time-out only where no training runs (LOCKED, CAL_FAIL, IDLE): with a
  write every 3,000 cycles, CAL_FAIL came 6,253 cycles after the first write (rewrite).
- STATUS.cal_cause (bits 13:12): BAND, TIMEOUT, NO_COUNT, kept across restarts until a lock or
  a reset (tb_seq's slow, fast, dead, trim, drag, rewrite, holddead; the logic bench's cal_fail
  and time-out cases read it from STATUS).
