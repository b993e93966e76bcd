# harx_ctrl: the logic of the slice

`rtl/`, synthesisable SystemVerilog, top `harx_ctrl`. Ports as in docs/blocks.md (the logic's
table). This page gives what the logic does; the register map is docs/registers.md.

## Clocks and crossings
- `clk_ref`, 156.25 MHz (6.4 ns), the bench's reference: the sequencer, the register block and
  the lock monitor.
- `fdiv`, the ring divided by 32, asynchronous to clk_ref. It runs near clk_ref's own frequency,
  so it cannot be counted by sampling it in clk_ref: a 4-bit Gray counter clocked by fdiv is
  synchronised into clk_ref by two flip-flops, and the clk_ref side adds the difference of
  successive samples (modulo 16) to its count. A ring that does not run gives a count of 0; every
  count ends after its fixed number of clk_ref cycles, so no count can hang.
  fdiv also clocks the gearbox's output (`data`, `data_valid`).
- `clk_word`, 312.5 MHz, the 1:4 stages' word clock (ring / 16, from the same divider chain as
  fdiv): the gearbox's input.
- `rst_n` is asserted asynchronously and released synchronously in each domain (a two-flop
  reset synchroniser per clock).

## The sequencer (clk_ref)
Frequencies are compared as counts: N fdiv edges in W clk_ref cycles, against the target count
W (the ring at 5 GHz gives fdiv = 156.25 MHz = clk_ref). The error is e = N - W. The gated count
of an asynchronous clock is within one edge of f_fdiv / f_ref x W, so e = 0 at W = 1024 means
|f / f_target - 1| < 1 / 1024 = 977 ppm.

| state | outputs | what it does, and its way out |
|---|---|---|
| RESET (rst_n low) | ring_en 0, vctl_preset 1, div_rst_n 0, pd_en 0, tup 0, tdn 0, band = start band, lock 0, cal_fail 0 | everything known |
| START | ring_en 1 at once, div_rst_n 1 after 8 cycles | 16 cycles, then BAND (or IDLE while CTRL.enable = 0) |
| BAND | vctl_preset 1, pd_en 0; band = the band under test | count W_BAND = 128 after 16 settle cycles; step the band toward the target (e < 0: band + 1, faster; e > 0: band - 1); stop when e changes sign or an end band is reached, and take the band of the last two with the smaller abs(e). If the end band misses by more than 1/8 (abs(e) > W_BAND / 8), or no band gives any edge: CAL_FAIL. A forced band (CTRL.force_band) skips the search |
| TRIM_COARSE | vctl_preset 0 | count W_COARSE = 256; abs(e) <= 1: TRIM_FINE; else send min(abs(e) x gain, 63) pulses, tup if e < 0 (too slow: vctl up, faster), tdn if e > 0; gain starts at 4 and halves (never below 1) each time e changes sign |
| TRIM_FINE | | count W_FINE = 1024; e = 0: HANDOVER; else send min(abs(e) x gain, 15) pulses (gain starts at 1), as above |
| (any trim) | | after TRIM_MAX = 48 counts in all: CAL_FAIL |
| HANDOVER | pd_en 1 | LOCKED once a monitor count (W_LOCK = 256) has abs(e) <= LOCK_IN = 2; after 8 counts outside it: back to BAND |
| LOCKED | pd_en 1, lock 1 | counts W_LOCK for ever; abs(e) > LOCK_OUT = 8 (3 %): lock 0, pd_en 0, vctl_preset 1, back to BAND from the current band (a count of losses in STATUS). CTRL.loop_mode = hold: stay in LOCKED whatever the count |
| CAL_FAIL | cal_fail 1, pd_en 0, vctl_preset 1 | stays until a write to CTRL or a reset |
| IDLE | as RESET but ring_en 1 | while CTRL.enable = 0 |

A trim pulse is one clk_ref cycle (6.4 ns) of tup or tdn, followed by one cycle low; through
harx_cp (Icp / 16) and harx_loop_filter it moves vctl by about 3.2 mV (640 ppm at tt). Each
count, after a band change or a pulse train, starts after 16 settle cycles. A write to CTRL
restarts the sequence at START from CTRL.start_band.

Time from reset, at the worst start band (the far end of the bands): about 8 band counts of 144
cycles, a few coarse counts of 272 plus pulses, one or two fine counts of 1040, one monitor
count of 256: about 5,000 cycles, 32 us (the model measures it: lock_time, at most 40 us).

## The checkers (fdiv domain, on data[63:0], data[0] the earliest bit)
PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), chosen by CTRL.prbs_sel. Self-synchronising:
while unsynchronised the checker loads its register from the received bits; after 64
consecutive bits that its register predicted, it is in sync and runs its register on its own,
so each received bit that differs from the prediction counts once (an isolated error counts
one, not three). More than 32 errors in a 64-bit word (or 256 in 8 words) drop it back to
unsynchronised. Counters (saturating at 2^32 - 1): errors, and bits checked in sync; cleared
by CTRL.clear.

## The gearbox
32 bits at clk_word (word[0] the earliest bit) into 64 at fdiv: two successive words, the first
in data[31:0]; data_valid high in each fdiv cycle that holds a new pair. Its first pairing after
reset may take either word first; the checker's sync does not depend on it, since both halves
carry the same sequence in order.
