# harx_ctrl: register map

A synchronous bus on clk_ref: `reg_addr[5:0]`, `reg_wdata[31:0]`, `reg_we` (a write in each
clk_ref cycle with reg_we high), `reg_rdata[31:0]` (the addressed register, registered: the
value of the cycle in which reg_addr holds the address, on reg_rdata one cycle later). There is
no read strobe: a **read** of a register begins in the clk_ref cycle in which reg_addr changes
to its address and lasts while the address stays; a host takes its value one cycle after it
sets the address. Reading has no side effect but the ERRORS / BITS pair (below). Unmapped
addresses (0x07 to 0x3f) read 0 and ignore writes; bits not listed read 0. While rst_n is low
(and for the two clk_ref edges of the register block's reset release) reg_rdata is 0 whatever
the address.

The addresses, fields, reset values and state codes are those of the SystemVerilog package
`harx_regs_pkg` (rtl/harx_regs_pkg.sv, one constant a line: NAME_ADDR, NAME_BIT or NAME_LSB and
NAME_WIDTH, NAME_RESET); this page and that package must agree. Software takes them from
`include/harx_regs.h`, generated from the package (`make regs-header`, tools/gen_regs_header.py:
HARX_NAME for each constant and HARX_NAME_MASK for each field); CTest checks that the committed
header is the generator's output and that it compiles as C and as C++.

## The map

| addr | name | access | reset value | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x00000007 | enable, start_band, force_band, forced_band, prbs_sel, loop_mode, clear |
| 0x01 | STATUS | ro | 0x00000831 in START (below) | state, band, lock, cal_fail, chk_sync, pd_en, vctl_preset, cal_cause |
| 0x02 | COUNT | ro | 0x00000000 | n, w |
| 0x03 | TRIM | ro | 0x00000000 | pulses, counts, losses |
| 0x04 | ERRORS | ro | 0x00000000 | the checker's errors |
| 0x05 | BITS | ro | 0x00000000 | the bits the checker checked in sync |
| 0x06 | ID | ro | 0x48525801 | "HRX", version 1 |

The reset values are what a read gives in the first cycles after the reset's release (the
sequencer then in START, the ring not yet counted); `tests/logic/regs/tb_reset_values.sv`
(CTest `logic.regs`) reads every register, and every unmapped address, 3 cycles after the
release through harx_ctrl's ports, and 0 on every address while rst_n is low.

### CTRL (0x00, rw, reset 0x00000007)

| bits | field | access | reset | what |
|---|---|---|---|---|
| 0 | enable | rw | 1 | 0: the sequencer waits in IDLE (ring running, no search); 1: it trains |
| 3:1 | start_band | rw | 3 | the band the search starts from (0 slowest to 7 fastest) |
| 4 | force_band | rw | 0 | 1: no search; the sequencer trims and hands over in forced_band |
| 7:5 | forced_band | rw | 0 | the band taken when force_band is 1 |
| 8 | prbs_sel | rw | 0 | the checker's pattern: 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1); a change drops the checker's sync |
| 10:9 | loop_mode | rw | 0 | 0 auto: search, trim, lock and fall back on a loss of lock; 1 hold: once locked, stay locked whatever the monitor counts; 2 open: trim and keep trimming, never hand over; 3 reserved, behaves as 0 |
| 11 | clear | wo (strobe), reads 0 | 0 | write 1: clears ERRORS and BITS |
| 31:12 | - | reads 0 | 0 | writes ignored |

**Which writes restart.** A write to CTRL with bit 11 set and bits 10:0 equal to what CTRL
holds is a **clear-only write**: it clears ERRORS and BITS and leaves the sequence running (a
BER measurement can start on a locked lane: write the value read from CTRL with bit 11 set,
CTRL | 0x800).
**Every other write to CTRL restarts the sequence** at START from start_band, whether or not
its value differs from what CTRL holds (a write of CTRL's own value with clear 0 restarts): it
drops lock, presets vctl, resets the dividers for START's first 8 cycles, clears TRIM, and
leaves CAL_FAIL; it clears the training's time-out only where no training runs (LOCKED,
CAL_FAIL, IDLE): a restart inside a training (START, BAND, the trims, HANDOVER) keeps its count,
so a host that rewrites CTRL more often than every 40 us still meets cal_fail 40 us after its
first write. A write with clear set and a new value does both: it
restarts and clears the counters. A write to any other address changes nothing.

### STATUS (0x01, ro)

| bits | field | what |
|---|---|---|
| 3:0 | state | the sequencer's state: 0 RESET, 1 START, 2 BAND, 3 TRIM_COARSE, 4 TRIM_FINE, 5 HANDOVER, 6 LOCKED, 7 CAL_FAIL, 8 IDLE (docs/logic.md) |
| 6:4 | band | the band driven to the ring (b2..b0) |
| 7 | lock | the lock pin: LOCKED, the phase loop engaged and the ring within LOCK_OUT of its target |
| 8 | cal_fail | the cal_fail pin: the calibration gave up (CAL_FAIL; cause in cal_cause) |
| 9 | chk_sync | the checker in sync (fdiv domain, through a two-flop synchroniser: about 2 clk_ref cycles late) |
| 10 | pd_en | the pd_en pin: the phase loop's pump enabled (HANDOVER, LOCKED) |
| 11 | vctl_preset | the vctl_preset pin: vctl held at the ring's reference (every state but the trims, HANDOVER and LOCKED) |
| 13:12 | cal_cause | why the last calibration gave up (kept across restarts, cleared by a lock or a reset): 0 NONE (no failure), 1 BAND (the band search ended at an end band more than 1/8 off the target, abs(e) > W_BAND / 8), 2 TIMEOUT (the training's time-out of 6,250 clk_ref cycles, 40 us, ran out), 3 NO_COUNT (no fdiv edges in a count: the ring or its divider does not run) |
| 31:14 | - | read 0 |

Reset value: STATUS is the sequencer's live state, so it has no stored reset value; in the
RESET state (reg_rdata itself then reads 0) its fields are state 0, band = CTRL.start_band's
reset 3, vctl_preset 1, everything else 0, and in START, where the first reads after the
release fall, 0x00000831 (state 1, band 3, vctl_preset 1). state, band, lock, cal_fail, pd_en,
vctl_preset and cal_cause are the sequencer's, in clk_ref; band, lock, cal_fail, pd_en and
vctl_preset are the registered outputs of the same names (one cycle after the state).

cal_cause's constants are `STATUS_CAL_CAUSE_LSB` = 12, `STATUS_CAL_CAUSE_WIDTH` = 2 and
`CAL_CAUSE_NONE` = 0, `CAL_CAUSE_BAND` = 1, `CAL_CAUSE_TIMEOUT` = 2, `CAL_CAUSE_NO_COUNT` = 3 in
harx_regs_pkg (HARX_STATUS_CAL_CAUSE_MASK and HARX_CAL_CAUSE_* in the header). The field is kept
across restarts and cleared by a lock or a reset, so a host that writes CTRL after a failure
still reads its cause; while the slice trains again after such a write, cal_fail is 0 and
cal_cause still names the last failure.

### COUNT (0x02, ro, reset 0x00000000)

| bits | field | what |
|---|---|---|
| 15:0 | n | the last count N: fdiv edges in the window |
| 31:16 | w | that count's window W in clk_ref cycles: 64 (band), 256 (coarse trim, lock monitor) or 1024 (fine trim) |

Updated when each count ends (band, trim or monitor count); the target is N = W (the ring at
5 GHz, fdiv = clk_ref). The first coarse train comes from the band's count, so COUNT shows
W = 64 until the first coarse count ends. Not cleared by a restart: it holds the last count.

### TRIM (0x03, ro, reset 0x00000000)

| bits | field | what |
|---|---|---|
| 15:0 | pulses | trim pulses sent since the last restart (up plus down, saturating at 65,535) |
| 23:16 | counts | trim counts made since the last restart (coarse and fine, not the band's; saturating at 255) |
| 31:24 | losses | losses of lock since the last restart (saturating at 255) |

"Since the last restart": cleared at reset and on every write to CTRL that restarts the
sequence.

### ERRORS (0x04, ro, reset 0x00000000) and BITS (0x05, ro, reset 0x00000000)

ERRORS: the checker's errors, each received bit that differs from the prediction while in sync
(saturating at 2^32 - 1). BITS: the bits checked in sync, 64 a word (saturating at 2^32 - 1).
Both are counted in the fdiv domain and copied into clk_ref through a handshake (docs/logic.md,
crossings) into two mirrors that change on the same clk_ref edge: a value at most about 6
fdiv or clk_ref cycles old. They keep their value while fdiv is stopped, are cleared by reset
and by CTRL.clear (the clear reaches them through the crossing a few cycles after the write),
and are not cleared by a restart.

**The pair.** The first cycle of a read of ERRORS copies the BITS mirror of that same cycle
into a hold; the first cycle of the next read of BITS returns the hold, and every other cycle
of a BITS read returns the running count. So a host that reads ERRORS and then BITS (with any
reads of other registers, or none, between, and however long it waits) gets both counters of
one moment, the moment of the ERRORS read: ERRORS / BITS from the pair is a rate over
exactly the bits it counts. The rules that follow from it:
- Read ERRORS first, then BITS. BITS read without a read of ERRORS since the last read of BITS
  is the running count.
- The pair is the value of the ERRORS read's first cycle, which is the value a host takes one
  cycle after it sets the address. A host that leaves reg_addr on ERRORS and takes a later
  cycle's value gets a later ERRORS than the pair's BITS: move the address off ERRORS and back
  to start a new pair.
- The hold is taken once per read of ERRORS: a second read of BITS returns the running count.
- A CTRL.clear between the two reads does not clear the hold: read ERRORS again after a clear.

`tests/logic/regs/tb_regs.sv` (CTest `logic.regs`) holds it: ERRORS, then 0 to 80 cycles of
other reads or of an idle address, then BITS, at fdiv periods of 6.1 and 7.3 ns; one-cycle
reads; the address left on ERRORS for 30 cycles; BITS read twice and alone. The same bench on
the register block before the hold (the commit before it) fails 24 and 22 of those checks: its
BITS was the running count, 320 to 10,944 bits past the ERRORS read's moment. The logic bench
(`harx-logic-bench`, case `registers`) reads ERRORS, waits 2 us and reads BITS twice: the two
differ by the bits of those 2 us (20,160 / 20,160 / 20,480 at tt / ss / ff in
`signoff sim signoff/harx.toml logic --corner tt` on this block; 0 on the former one, tt, a
build of the bench on it by hand).

### ID (0x06, ro, reset 0x48525801)

0x48525801: "HRX" (0x48 0x52 0x58) and version 1.

## The sequencer's states (STATUS.state)

| code | state | lock | cal_fail | pd_en | vctl_preset | what the host sees |
|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 0 | 1 | only while the logic is held in reset (reg_rdata reads 0 then) |
| 1 | START | 0 | 0 | 0 | 1 | 16 cycles after a reset's release or a restart: the ring released, the dividers reset for 8 |
| 2 | BAND | 0 | 0 | 0 | 1 | the band search (counts of W = 64) |
| 3 | TRIM_COARSE | 0 | 0 | 0 | 0 | the coarse trim (counts of W = 256) |
| 4 | TRIM_FINE | 0 | 0 | 0 | 0 | the fine trim (counts of W = 1024); loop_mode open stays here |
| 5 | HANDOVER | 0 | 0 | 1 | 0 | the phase loop engaged, waiting for a monitor count within LOCK_IN |
| 6 | LOCKED | 1 | 0 | 1 | 0 | locked; the monitor counts W = 256 |
| 7 | CAL_FAIL | 0 | 1 | 0 | 1 | the calibration gave up (cal_cause); stays until a restart or a reset |
| 8 | IDLE | 0 | 0 | 0 | 1 | CTRL.enable = 0 |

## cal_fail and its exit

cal_fail (the pin and STATUS bit 8) rises when the band search ends at an end band more than
1/8 off the target (cal_cause BAND), or when the training's time-out runs out (TIMEOUT): 6,250 clk_ref cycles (40 us, the specification's
lock budget) spent in START, BAND, the trims and HANDOVER since the last restart, across
hand-over retries and the searches after a loss of lock (LOCKED pauses the count; a lock held
40 us without a break clears it; loop_mode open stops it once the fine trim has converged). It
stays (STATUS.state CAL_FAIL, vctl_preset 1, pd_en 0) until a write to CTRL that restarts the
sequence (any write but a clear-only one) or a reset. A reset clears the time-out's count, and
so does a restart where no training runs (LOCKED, CAL_FAIL, IDLE); a restart inside a training
keeps counting it.
cal_cause says which cause it was; NO_COUNT (no fdiv edges in a count) tells a ring or a
divider that does not run from a ring that runs outside the bands' reach.
docs/integration.md gives what a host does then.
