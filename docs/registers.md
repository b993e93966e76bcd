# harx_ctrl: register map

A synchronous bus on clk_ref: `reg_addr[5:0]`, `reg_wdata[31:0]`, `reg_we` (a write in each
clk_ref cycle with reg_we high), `reg_rdata[31:0]` (the addressed register, registered: valid
one cycle after reg_addr). Unmapped addresses read 0 and ignore writes; bits not listed read 0.
The addresses, fields, reset values and state codes are those of the SystemVerilog package
`harx_regs_pkg` (rtl/harx_regs_pkg.sv, one constant a line: NAME_ADDR, NAME_BIT or NAME_LSB and
NAME_WIDTH, NAME_RESET); this page and that package must agree.

| addr | name | access | fields (bit: name, reset value) |
|---|---|---|---|
| 0x00 | CTRL | rw | 0: enable (1); 3:1 start_band (3); 4: force_band (0); 7:5 forced_band (0); 8: prbs_sel (0 = PRBS7, 1 = PRBS31); 10:9 loop_mode (0 = auto: search, trim, lock and fall back; 1 = hold: no fall back once locked; 2 = open: trim, never hand over; 3 = as 0); 11: clear (write 1: clears the checker's counters, reads 0). Reset value 0x00000007. A write restarts the sequence from start_band, except a clear-only write (below). |
| 0x01 | STATUS | ro | 3:0 state (0 RESET, 1 START, 2 BAND, 3 TRIM_COARSE, 4 TRIM_FINE, 5 HANDOVER, 6 LOCKED, 7 CAL_FAIL, 8 IDLE); 6:4 band; 7: lock; 8: cal_fail (the calibration gave up: no band reaches the target, or the training's time-out); 9: checker in sync; 10: pd_en; 11: vctl_preset; 13:12 cal_cause (0 NONE, 1 BAND, 2 TIMEOUT, 3 NO_COUNT: below) |
| 0x02 | COUNT | ro | 15:0 the last count N; 31:16 its window W |
| 0x03 | TRIM | ro | 15:0 trim pulses sent since the last restart (up plus down, saturating); 23:16 trim counts made (saturating); 31:24 losses of lock since the last restart (saturating) |
| 0x04 | ERRORS | ro | checker errors (saturating) |
| 0x05 | BITS | ro | bits checked in sync (saturating) |
| 0x06 | ID | ro | 0x48525801 ("HRX", version 1) |

Notes on the fields:
- **Clear-only write.** A write to CTRL with bit 11 set and bits 10:0 equal to what CTRL holds
  clears ERRORS and BITS and leaves the sequence running (a BER measurement can start on a
  locked lane: write CTRL | 0x800). Any other write to CTRL restarts the sequence at START (a
  write with clear set and a new value does both).
- **cal_fail and its exit.** cal_fail (the pin and STATUS bit 8) rises when the band search
  ends at an end band more than 1/8 off the target, or when the training's time-out runs out:
  6,250 clk_ref cycles (40 us, the specification's lock budget) spent in START, BAND, the trims
  and HANDOVER since the last restart, across hand-over retries and the searches after a loss of
  lock (LOCKED pauses the count; a lock held 40 us without a break clears it; loop_mode open
  stops it once the fine trim has converged). It stays (STATUS.state CAL_FAIL, vctl_preset 1,
  pd_en 0) until a write to CTRL that restarts the sequence (any write but a clear-only one) or
  a reset. A reset clears the time-out's count, and so does a restart where no training runs
  (LOCKED, CAL_FAIL, IDLE); a restart inside a training (START, BAND, the trims, HANDOVER)
  keeps counting it, so a host that rewrites CTRL more often than every 40 us still meets
  cal_fail 40 us after its first write.
- **cal_cause.** Which cause set the last cal_fail: 1 BAND (the search ended at an end band
  more than 1/8 off the target), 2 TIMEOUT (the training's time-out), 3 NO_COUNT (the end
  band's count had no fdiv edge: the ring or the dividers dead); 0 NONE. It is kept across
  restarts and cleared by a lock or a reset, so a host that writes CTRL after a failure still
  reads its cause. A count with no fdiv edge in LOCKED is a loss of lock in every loop_mode
  (hold too), and the search that follows ends in NO_COUNT if the ring stays dead.
- **STATUS.** state, band, lock, cal_fail, pd_en and vctl_preset are the sequencer's, in
  clk_ref; band, lock, cal_fail, pd_en and vctl_preset are the registered outputs of the same
  names (one cycle after the state). Bit 9 is the checker's sync (fdiv domain) through a two-flop
  synchroniser: about 2 clk_ref cycles late.
- **COUNT.** Updated when each count ends (band, trim or monitor count); W is 64, 256 or 1024.
  The first coarse train comes from the band's count, so COUNT shows W = 64 until the first
  coarse count ends.
- **TRIM.** "Since the last restart": the fields are cleared at reset and on every write to CTRL
  that restarts the sequence. Trim counts count coarse and fine counts (not the band's).
- **ERRORS, BITS.** Counted in the fdiv domain and copied into clk_ref through a handshake
  (docs/logic.md, crossings): a read gives a value at most about 6 fdiv or clk_ref cycles old,
  with both registers from the same moment. They keep their value while fdiv is stopped, are
  cleared by reset and by CTRL.clear, and are not cleared by a restart. BITS grows by 64 a word in
  sync.
