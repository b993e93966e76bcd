# harx_ctrl: the logic of the slice

`rtl/`, synthesisable SystemVerilog, top `harx_ctrl`; the sources in compile order are listed in
`rtl/harx_ctrl.f` (paths from the repository's root). Ports as in docs/blocks.md (the logic's
table). This page gives what the logic does; the register map is docs/registers.md.

| file | module | what |
|---|---|---|
| harx_regs_pkg.sv | harx_regs_pkg | register addresses, fields, reset values, state encoding (plain constants) |
| harx_sync.sv | harx_sync | two-flop synchroniser (a level or a Gray vector) |
| harx_reset_sync.sv | harx_reset_sync | reset asserted asynchronously, released on the domain's clock (rising or falling) |
| harx_freq_count.sv | harx_freq_count | fdiv edges in W clk_ref cycles (Gray counter in fdiv) |
| harx_seq.sv | harx_seq | start sequence, band search, trim, hand-over, lock monitor |
| harx_gearbox.sv | harx_gearbox | 32 bits at clk_word into 64 at fdiv |
| harx_prbs_chk.sv | harx_prbs_chk | PRBS7 / PRBS31 checker, error and bit counters |
| harx_regs.sv | harx_regs | register block and every clk_ref / fdiv crossing of control and status |
| harx_ctrl.sv | harx_ctrl | top: instances and the reset synchronisers |

## Clocks and crossings
- `clk_ref`, 156.25 MHz (6.4 ns), the bench's reference: the sequencer, the register block, the
  frequency counter's windows and the lock monitor.
- `fdiv`, the ring divided by 32, asynchronous to clk_ref. It runs near clk_ref's own frequency
  (from half to twice it while the bands are searched), so it cannot be counted by sampling it in
  clk_ref: a 4-bit Gray counter clocked by fdiv is synchronised into clk_ref by two flip-flops,
  and the clk_ref side adds the difference of successive samples (modulo 16) to its count. At
  twice clk_ref the difference is at most 3 (2 edges and the sampling's one), far below the 15 a
  4-bit counter tells apart. A ring that does not run gives a count of 0; every count ends after
  its fixed number of clk_ref cycles, so no count can hang. fdiv also clocks the gearbox's output
  (`data`, `data_valid`) and the checker.
- `clk_word`, 312.5 MHz, the 1:4 stages' word clock (ring / 16, from the same divider chain as
  fdiv; up to 620 MHz during the band search, the drawn ring's extraction at ff reaching 9.92
  GHz): the gearbox's input, on its falling edge (below); on its rising edge (a reset
  synchroniser of its own) the sequencer's clk_ref watchdog and, with HALF_COUNT = 1, its
  quarter pulse. fdiv reaches 379 MHz (2.64 ns) on the schematic ring's top band at ff and 310
  MHz (3.23 ns) on the extraction, during the search.
- `rst_n` is asserted asynchronously and released synchronously in each domain (harx_reset_sync
  per clock), so every output is known as soon as rst_n is low, with fdiv and clk_word stopped
  too. The gearbox's two domains are also held in reset while div_rst_n is low (the dividers in
  reset: its clocks stop and restart from the dividers' reset state, and its alignment starts
  anew), and while pd_en is low: from the reset through the band search and the trim to the
  hand-over (below, the gearbox). The checker and the frequency counter keep rst_n alone.
- clk_ref to fdiv: CTRL.prbs_sel (a level, harx_sync) and CTRL.clear (a toggle, harx_sync, each
  change one clear cycle). fdiv to clk_ref: the checker's sync (a level) and its two 32-bit
  counters, copied through a toggle handshake (clk_ref requests; fdiv copies both counters into a
  hold register and answers; clk_ref copies the hold, which stands still from the answer until
  the next request arrives): ERRORS and BITS are refreshed about every 6 cycles of the slower
  clock, both on the same clk_ref edge, and keep their last value while fdiv is stopped. The
  first cycle of a read of ERRORS copies the BITS mirror into a hold that the next read of BITS
  returns, so the two reads give one moment (docs/registers.md, the pair).
- For the flow's constraints (flow/harx_ctrl.sdc gives them, docs/flow.md the clocks; these are
  the crossings' needs): the Gray bits into their synchroniser and the handshake's hold into
  clk_ref need a max delay of one period of the receiving clock; the gearbox's holding registers
  to the fdiv flops are safe with a max delay of 3.2 ns (below); every other path between the
  three clocks ends in a harx_sync.

## The sequencer (clk_ref)
Frequencies are compared as counts: N fdiv edges in W clk_ref cycles, against the target count
W (the ring at 5 GHz gives fdiv = 156.25 MHz = clk_ref). The error is e = N - W. The gated count
of an asynchronous clock is within one edge of f_fdiv / f_ref x W, so e = 0 at W = 1024 means
|f / f_target - 1| < 1 / 1024 = 977 ppm, and a nonzero e always has the sign of the ring's error.
Every output is a clk_ref flop, decoded from the state one cycle before; tup and tdn are each
the AND of a rising-edge flop and a falling-edge flop's complement (below), glitch-free since
the two change on opposite edges.

| state | outputs | what it does, and its way out |
|---|---|---|
| RESET (rst_n low) | ring_en 0, vctl_preset 1, div_rst_n 0, pd_en 0, tup 0, tdn 0, band = start band, lock 0, cal_fail 0 | everything known; START on the first cycle after the release |
| START | ring_en 1 at once, div_rst_n 1 after 8 cycles | 16 cycles, then BAND (or IDLE while CTRL.enable = 0) |
| BAND | vctl_preset 1, pd_en 0; band = the band under test | count W_BAND = 64 after 36 settle cycles (entering BAND: 230 ns, harx_cp's preset settling at its slowest corner, ss: (R + R1) x C1 = 40 ns, within 5 mV of vref from 1.7 V in 220 ns), 4 after a band step; step the band toward the target (e < 0: band + 1, faster; e > 0: band - 1); stop when e is 0 or changes sign, and take the band of the last two with the smaller abs(e) (the later one on a tie), or at an end band. If the end band misses by more than 1/8 (abs(e) > W_BAND / 8): CAL_FAIL; a ring with no edges gives e = -64 in every band and fails at band 7. A forced band (CTRL.force_band) skips the search |
| TRIM_COARSE | vctl_preset 0 | the chosen band's count gives the first train when its abs(e) is 2 or more: (abs(e) - 1) x 4 counts of W_COARSE, the error's lower bound, so the count's quantisation never makes it overshoot (no count of its own); else, and with a forced band, a count of W_COARSE first. Then counts of W_COARSE = 256, 4 settle cycles after each train; abs(e) <= 1: TRIM_FINE (the last counted train's gain learned first; the band's reading is a bound and teaches no gain); else round(abs(e) x gain) pulses (1 to 63), tup if e < 0 (too slow: vctl up, faster), tdn if e > 0 |
| TRIM_FINE | | counts of W_FINE = 1024; round(abs(e) x gain) pulses (1 to 15); for a reading of +-1 after a train of P pulses from the same reading, round(gain - P / 2), at least one (both readings put the ring within two counts on one side, so it lies within two counts less the train). It ends: e = 0: HANDOVER at once; e changed sign after a train of one pulse (a one-pulse bracket): half a pulse (3.2 ns) that corrects this reading, then HANDOVER (with HALF_COUNT = 1: a count after the half pulse, then e = 0 or a quarter pulse, 1.6 ns, that corrects it, then HANDOVER). A sign change after a longer train is no bracket: the trim goes on. loop_mode open: stays here and keeps trimming |
| (the gain) | | pulses per count of e, in eighths (1/8 to 127/8): starts at 5.5 (44 eighths, 710 ppm a pulse, 3906 ppm a count of W_COARSE: the largest start that sends one pulse, not two, for a fine reading of +-1); learned from the ring: when a counted train of P pulses moved e by D >= 4 counts of the same window, gain = P / D, if that move was no shorter (in counts of W_FINE) than the one the gain in use came from; when e changes sign without such a measurement, it halves; divided by 4 (W_FINE / W_COARSE, rounded) into TRIM_FINE |
| HANDOVER | pd_en 1 | LOCKED once a monitor count (W_LOCK = 256, back to back) has abs(e) <= LOCK_IN = 2; after 8 counts outside it: back to BAND from the current band |
| LOCKED | pd_en 1, lock 1 | counts W_LOCK for ever; abs(e) > LOCK_OUT = 8 (3 %): lock 0, pd_en 0, vctl_preset 1, back to BAND from the current band (a count of losses in TRIM). CTRL.loop_mode = hold: stay in LOCKED whatever the count, except a count with no fdiv edge (the ring or the dividers dead), a loss in every mode |
| CAL_FAIL | cal_fail 1, pd_en 0, vctl_preset 1 | from a band search that ends at an end band outside 1/8, or from the training's time-out (below); STATUS.cal_cause says which (BAND, NO_COUNT: that end band's count had no fdiv edge, TIMEOUT), kept until a lock or a reset; stays until a write to CTRL that restarts the sequence (not a clear-only write) or a reset |
| IDLE | as RESET but ring_en 1 | while CTRL.enable = 0 |

A trim pulse is one clk_ref cycle (6.4 ns) of tup or tdn, followed by one cycle low; through
harx_cp (Icp / 16) and harx_loop_filter it moves vctl by 2.5 to 4.5 mV over the corners (at tt
the up pulse 3.70 mV, the down pulse 3.17 mV, docs/notes/cp-trim-switch-level.md; 1,219 /
1,044 ppm at tt's hand-over). The half pulse that ends the fine trim is the same pulse cut at
the falling edge in its middle: a rising-edge flop starts it, a falling-edge flop takes its
"half" flag half a cycle later and ends it, 3.2 ns. The trim current's charge goes with the
length, the switch's own charge comes whole: from the corners' tables the up switch gives 12.5
to 17 % of an up step (0.52 to 0.56 mV), the down switch -1.1 to -1.5 % of a down step, so a
half up pulse moves 56 to 59 % of a step (the bound below includes it). With HALF_COUNT = 1 a
quarter pulse is half a clk_word period (8 ring periods, 1.6 ns), made on clk_word from a
request that crosses in two flops. A watchdog on clk_word holds tup and tdn low when clk_ref
stops: 9 clk_word edges without a change of a clk_ref toggle flop (seen through two flops) end
the pulse, at most QUIET_MAX + 4 = 12 clk_word periods after clk_ref's last edge (44 ns at
272 MHz, about seven pulses' charge), while the ring runs; with the ring stopped too nothing
ends it. A count is judged two cycles after it ends (its e
and abs(e) are registered first), and the gain's division and the train's length take 14
cycles before a train (each step in a cycle of its own, for timing). A write to CTRL restarts
the sequence at START from CTRL.start_band (except a clear-only write, docs/registers.md).
Every count, window and limit is a parameter of harx_seq with the values above as defaults; the
header of rtl/harx_seq.sv gives each one's reason.

**The training's time-out.** One budget for the whole training: every clk_ref cycle in START,
BAND, TRIM_COARSE, TRIM_FINE and HANDOVER since the last restart counts, across hand-over
retries and the band searches after a loss of lock; LOCKED pauses the count. At 6,250 cycles
(the specification's 40 us lock budget, TRAIN_CYCLES) the sequence goes to CAL_FAIL: a
training that has not locked by then has missed the specification, and a slice that cannot
train (a trim that cannot reach, a phase loop that drags the ring away whenever it takes over)
says so instead of retrying for ever. A lock held for 6,250 cycles without a break
(LOCK_KEEP, the same 40 us) clears the count: the slice has trained, and a later loss of lock
starts a new training with the whole budget. loop_mode open stops the count once the fine trim
has converged (it never hands over by design). A restart clears the count only where no
training runs (LOCKED, CAL_FAIL, IDLE): a host that writes CTRL more often than every 40 us
still meets cal_fail 40 us after its first write. cal_fail rises 6,250 cycles after the restart's
START, plus the output's register: 40.04 us after the reset's release in the logic bench
(the CTRL write follows the release by 8 cycles).

**Why the gain is learned.** The pulse's effect differs by about 2 between corners and bands
(2.5 to 4.5 mV a pulse, Kvco 1.35 to 1.88 GHz/V at the corners' hand-overs on the drawn ring's
extraction: 677 to 1,689 ppm,
docs/notes/logic-trim-step-range.md), and no fixed gain suits all.
With the fixed gains 4 (coarse) and 1 (fine) and e = 0 as the only way out of TRIM_FINE, the
lock took up to 9,400 cycles (60 us) at 560 ppm a pulse and 6,461 (41 us) at 640, and the fine
trim could dither between e = +1 and e = -1 for as long as the counts' phases allowed
(docs/notes/logic-trim-lock-time.md, docs/notes/logic-fine-trim-dither.md).

**Accuracy at the hand-over, by construction** (the argument in full is in rtl/harx_seq.sv's
header). e = 0 at W_FINE: within 977 ppm, whatever the pulse step. A sign change after one
pulse brackets the target within that pulse; the half pulse back, its switch charge included
(h = (s + q) / 2 for a step s and a switch charge q), leaves at most max(h_d, u - h_d) after
an up pulse and max(h_u, d - h_u) after a down pulse. At the corners' steps on the drawn ring's
extraction, with their switch charges: tt 705 ppm, ss 502, ff 950 (the half up pulse after a
down pulse), so every hand-over is within 977 ppm by construction, and `trim_bound_ff` is
closed. No other bracket ends the trim: a sign change after a longer train goes on trimming
(the two-pulse bracket's far side, 2u - d - h_d, was 1,087 ppm at ff's steps), and the start
gain keeps every unlearned reading of +-1 to one pulse. The bound holds for steps up to about
1,660 ppm with 20 % of up switch charge; at 2,000 ppm a one-pulse bracket leaves at least
1,000 ppm to any single move, and the further halving (HALF_COUNT = 1: a count after the half
pulse, then a quarter pulse: at most 800 ppm at 2,000 / 2,000, 821 at 2,000 / 1,626) costs a
fine count that the 40 us does not hold (docs/notes/logic-trim-further-halving.md): it is
left out. The bound is on the ring's mean over the count; the 25 mVpp of supply ripple moves
the ring about that mean by its pushing (at ss's 61 MHz/V, +-152 ppm), which no count can see.

**Time from reset.** `tests/logic/seq/sweep.sh` (Icarus, harx_seq and harx_freq_count against a
behavioural ring whose pulses carry their switch charge whole: the corners' own steps at their
hand-overs on the drawn ring's extraction with their own charges, tt 1,219 / 1,044 ppm up /
down, ss 837 / 677, ff 1,689 / 1,535, and 480, 560, 640, 800, 1000, 1200, 1600, 651 / 560,
1200 / 1032 and 1580 / 1440 ppm with +20 / -2 % of a step; the tt band table times 0.94 to 1.12
in steps of 0.01 so that the target falls anywhere between two bands; start bands 0 and 7;
494 runs, each judged at 1,000 ppm and 6,250 cycles): 4 runs did not lock within 6,250 cycles (837 / 677 ppm, ss's
steps, at tables x0.98 and x1.12; 640 ppm at x1.08 and x1.12: the time-out's CAL_FAIL, each
after a fine trim of five counts; a listed miss, docs/notes/logic-trim-further-halving.md),
the other 490 locked within 5,982 cycles (38.3 us) after the reset's release, and every
hand-over was within 863 ppm (at ff's own steps; tt's 690, ss's 458). `sweep.sh 2000` (76
runs): 1 without lock, the others within 5,990 cycles, every hand-over within 921 ppm (not by
construction there: the bound is 1,200 ppm). A band count of 64
cycles resolves 1.6 % of the frequency, against band steps of 7 to 13 %; with 128 the link
model at ss (start band 0, eight band counts to band 7) missed 40 us
(docs/notes/logic-band-window-lock-time.md). The worst runs spend two or three fine counts
(about 1,050 cycles each) on readings of +1 or -1 that the count's one-edge quantisation gives
for a ring that is already within tolerance (docs/notes/logic-trim-further-halving.md). The
logic bench holds the same 40 us and 1,000 ppm on the model at tt, ss and ff (`signoff sim
signoff/harx.toml logic` with this sequencer: 0 failures in 90 cases, 30 a corner; reset_unknowns 0, on the tables of commit 647b173,
tests/cases/model_*). The model bench measures the slice's own lock time and trim error (worst
of eight start bands and both offsets): README.md's table gives them, from the whole CI run.

## The checker (fdiv domain, on data[63:0], data[0] the earliest bit)
PRBS7 (x^7 + x^6 + 1, each bit b[n] = b[n-6] xor b[n-7]) or PRBS31 (x^31 + x^28 + 1, b[n] =
b[n-28] xor b[n-31]), not inverted (as harx-meas prbs7 sends PRBS7), chosen by CTRL.prbs_sel; a
change of prbs_sel drops the sync. Self-synchronising: while unsynchronised the checker loads its
31-bit register from the received bits and predicts each bit from the received bits before it; a
word of 64 bits that are all predicted (and not all zero: the all-zero stream predicts itself)
puts it in sync. In sync it runs its register on its own, so each received bit that differs from
the prediction counts once (an isolated error counts one, not three). More than 32 errors in a
64-bit word, or more than 128 in a block of 8 words in sync (a quarter of their bits), drop it
back to unsynchronised: a random stream errs in half its bits (the prediction, the word's count
and the counters each take an fdiv cycle, so the drop comes two words after the word that
causes it, and those two are still counted). Counters (saturating at
2^32 - 1): errors, and bits checked in sync (64 a word); cleared by CTRL.clear. Only words with
data_valid high are checked. An inverted stream never syncs.

## The gearbox
32 bits at clk_word (word[0] the earliest bit) into 64 at fdiv: two successive words, the first
in data[31:0]; data_valid high in each fdiv cycle that holds a new pair. Its first pairing after
reset may take either word first; the checker's sync does not depend on it, since both halves
carry the same sequence in order.

harx_demux14's word changes after ck4 (clk_word) rises and is read at ck4 falling, so the
clk_word side works on the falling edge: it takes the first word of a pair, and on the next
falling edge writes the pair, with a 2-bit pair number, into one of two holding registers in
turn; one clk_word period later a flag takes the index of the register just written. fdiv is
clk_word / 2 from the same divider chain, so the clocks never drift apart, but the phase between
them at the logic's flops is not known. The fdiv side synchronises the flag (two flops) and reads
the register it names, whose latest write is then between T / 2 and 3T / 2 before the read
(T = 6.4 ns): at least 3.2 ns clear of its write and of its next write, at any phase. The read
index runs on its own and is realigned only after 4 fdiv cycles in a row of disagreement with
the flag (at start-up), so jitter where the flag's sampling is ambiguous (both choices are then
clear) cannot move it. data_valid rises once the read index has agreed with the flag for 4 cycles
and stays low for a repeated pair number. In an Icarus run of harx_ctrl with fdiv rising 0.1 to
3.0 ns after clk_word (a whole clk_word period in 0.4 ns steps), a monitor found every read at
least 3.4 ns after the register's write and 3.4 ns before its next one, and the words came out in
order with no pair lost or repeated (besides the restart of the stream at a CTRL write).

**The gearbox during the band search: held in reset.** While the sequencer searches the bands,
the ring visits its fastest: clk_word reaches about 620 MHz and fdiv about 310 MHz on the drawn
ring's extraction at ff (9.92 GHz; 760 and 380 MHz on the schematic ring at ff), twice their
locked rates, while the gearbox is timed only at its locked rate with margin (docs/flow.md). So
harx_ctrl holds both of its sides in reset while pd_en is low: through the reset, START, the
band search and the trim, until the hand-over (HANDOVER sets pd_en, with the ring trimmed to
within 1,000 ppm); data and data_valid stay 0 and the checker sees no valid word, so its
counters and its sync stand still. pd_en falls (asserting the reset at once) on the clk_ref
edge that presets vctl for a new search after a loss of lock, before the ring can move. The
alignment then starts anew at each hand-over, within about ten fdiv cycles (the reset's two
synchroniser stages, then at most 4 misses and 4 agreements). In loop_mode open (no
hand-over by design) the gearbox stays in reset and data_valid stays 0.

## Tests
- `tests/logic/reset/run.sh`: Icarus, harx_ctrl in reset and for 80 cycles after it, with fdiv and
  clk_word running and stopped, sampled 10 ps after both edges of clk_ref, clk_word and fdiv;
  prints `reset_unknowns = N` (output bits x or z, or off their reset value while rst_n is low
  and until the clk_ref synchroniser releases; worst sample). `tests/logic/reset/test.sh` checks
  the check (a clean run, an injected unknown bit, two wrong reset values planted in a copy of
  rtl/, vctl_preset in harx_seq and data_valid in harx_gearbox, each found as 1; a bad option;
  no iverilog).
- `tests/logic/seq/run.sh`: Icarus, harx_seq with harx_freq_count against a behavioural ring in
  the bench (the counter at 2x, 1x, 0.5x and 0 Hz; lock from start bands 0 and 7; a loss of lock
  after a 40 us hold and its count, and the hold mode; bands too slow, too fast, a dead ring,
  each CAL_FAIL from the search with cal_cause BAND or NO_COUNT; a trim that cannot reach,
  CAL_FAIL from the time-out at 6,250 cycles, TIMEOUT; a one-pulse bracket ended by a half pulse
  at 1200 ppm a pulse; hand-overs at 1500 ppm a pulse; a phase loop that drags the ring 5 % off,
  CAL_FAIL from the time-out, and the same with CTRL rewritten every 3,000 cycles, CAL_FAIL still
  6,250 cycles after the first write; the band's reading teaching no gain; clk_ref stopped inside
  a trim pulse, the pulse ended by the watchdog; a dead ring in loop_mode hold, lock dropped;
  loop_mode open; IDLE; a forced band; every pulse 6.4 or 3.2 ns or a quarter); twice, with
  HALF_COUNT 0 and 1; prints `failures = N` for each.
- `tests/logic/seq/sweep.sh` and `sweep.sh 2000` (CTest `logic.sweep`, `logic.sweep_2000`, both
  listed misses in tests/known-misses): the sweep above; print the worst lock time, the runs
  without lock and the worst hand-over error, and `failures = N` (a run that does not lock
  within 6,250 cycles or hands over at 1,000 ppm or more fails, whatever the pulse step).
- `harx-logic-bench` (benches/logic/, the signoff bench `logic` with the reset test): the
  Verilated harx_ctrl around the link model on the tables of tt, ss and ff (tests/cases/model_tt,
  model_ss, model_ff, written by `make logic-tables` from the model bench's block runs); lock from
  every start band within 40 us and within 1,000 ppm, the trim at pulse steps of 480 to 1600 ppm
  (the pump's steps scaled), loss of lock, the three search failures and the training's time-out
  (a dead trim, a runaway phase loop), each with its STATUS.cal_cause, the checkers (a
  clear-only CTRL.clear leaves ERRORS 0), forced band, open loop, IDLE and the registers, every
  case on each corner's tables.
- `tests/logic/regs/run.sh` (CTest `logic.regs`): Icarus, harx_regs alone with the checker's
  counters driven by the bench (errors k, bits 64 k at the k-th fdiv edge), fdiv at 6.1 and
  7.3 ns: ERRORS then BITS after 0 to 80 cycles of other reads or of an idle address, one-cycle
  reads, the address left on ERRORS, BITS twice and alone (BITS = 64 x ERRORS for every pair;
  the block before the hold failed 24 and 22 of those checks); and every register's reset
  value through harx_ctrl's ports (tb_reset_values.sv); prints `failures = N`.
- `tests/logic/datapath/run.sh` (CTest `logic.datapath`): Icarus, the gearbox, the checker and
  the register crossings through harx_ctrl's ports (tb_datapath.sv), at fdiv delays of 0.1 to
  3.0 ns after clk_word's rising edge (nine runs): a monitor of the crossing's timing, PRBS7 and
  PRBS31, single-bit errors counted once each, a clear-only write, a resync after random words;
  the gearbox held in reset before each hand-over (data and data_valid 0 at every fdiv edge,
  its holding registers 0 at every clk_word edge while pd_en is low with the dividers running:
  2,774 fdiv and 5,548 clk_word edges a run, none out of reset; the same test on a copy whose
  gearbox reset leaves pd_en out finds 8,314), data_valid after the lock;
  prints each run's summary and `failures = N`.
- Lint: `verilator --lint-only -Wall -f rtl/harx_ctrl.f --top-module harx_ctrl` gives no warning.
  Synthesis: `yosys -p "read_slang $(tr '\n' ' ' < rtl/harx_ctrl.f) --top harx_ctrl; synth -top
  harx_ctrl; check -assert; stat"` (from the repository's root): no error, no latch, 955 flops
  (173 of them on clk_word's falling edge, 1 on clk_ref's: the half pulse's cut; 926 on the
  tree before the ERRORS / BITS pair's hold, which adds 29 where yosys finds the BITS count's
  constant low bits).
- Timing: the flow's rows (the kit's stock OpenROAD flow, bench `flow`) judge it; docs/flow.md
  gives the clocks and the routed block's figures. The long
  paths were cut for it: the checker's prediction, its count and its counters take three fdiv
  cycles, a count is judged over two clk_ref cycles after it ends, and the trim's division and
  multiplication each have cycles of their own.
