// harx_seq: the start sequence, the ring's calibration and the lock monitor (clk_ref domain,
// with two small clk_word parts at the end: the quarter pulse and the clk_ref watchdog), as
// docs/logic.md gives them.
//
// Frequencies are compared as counts: harx_freq_count gives N, the fdiv edges in W clk_ref
// cycles, and e = N - W (the ring at 5 GHz gives fdiv = clk_ref, so N = W). N is within one
// edge of W x f / f_target, so a nonzero e always has the sign of the ring's error, and e = 0
// means |f / f_target - 1| < 1 / W.
// One state register (STATUS.state, encoding in harx_regs_pkg) and one step register inside it:
//   SETTLE  wait SETTLE cycles after the vctl preset engages (entering BAND), SETTLE_SHORT after
//           a band step, a pulse train or the preset's release,
//   COUNT   one count running (harx_freq_count's start / done),
//   E, JUDGE  e = N - W registered, then abs(e), then the count judged (two cycles),
//   CALC    CALC_CYCLES cycles: the trim gain (a division) and the pulse train's length,
//   PULSE   a train of trim pulses: one cycle of tup or tdn, then one cycle low, each; the
//           half pulse that ends the fine trim is 3.2 ns (tup_p, cut_n below); with
//           HALF_COUNT = 1 a quarter pulse (half a clk_word period, 1.6 ns) ends it instead,
//           after a count at the half pulse's point,
//   HALT    nothing runs (START, CAL_FAIL, IDLE).
// States:
//   RESET     the state in reset; START on the first cycle after it.
//   START     ring_en 1 at once, div_rst_n 1 after DIV_RST_CYCLES; after START_CYCLES: BAND, or
//             IDLE while CTRL.enable = 0.
//   BAND      vctl preset, band under test; counts of W_BAND. The search steps the band toward
//             the target (e < 0: band + 1, faster; e > 0: band - 1) and stops when e changes
//             sign (or is 0), taking the one of the last two bands with the smaller abs(e) (the
//             later one on a tie), or at an end band, where abs(e) > W_BAND / 8 is CAL_FAIL. A
//             ring with no edges gives e = -W_BAND in every band, so the search runs to band 7
//             and fails there. CTRL.force_band takes CTRL.forced_band without a search.
//   TRIM_COARSE  vctl released. The chosen band's count gives the first train when its abs(e)
//             is 2 or more: (abs(e) - 1) x W_COARSE / W_BAND counts, the error's lower bound
//             (no count of its own); else a count of W_COARSE first. Then counts of W_COARSE:
//             abs(e) <= COARSE_DONE: TRIM_FINE (the last counted train's gain learned first;
//             the band's reading is a bound, never a count to learn from); else
//             round(abs(e) x gain) pulses (1 to COARSE_PULSES_MAX), tup if e < 0 (too slow:
//             vctl up, faster), tdn if e > 0.
//   TRIM_FINE counts of W_FINE; round(abs(e) x gain) pulses (1 to FINE_PULSES_MAX); for a
//             reading of +-1 after a train of P pulses from the same reading, round(gain - P / 2)
//             (at least one: both readings within two counts on one side). It ends
//             (the accuracy argument below):
//               e = 0: HANDOVER at once;
//               e changed sign after a train of one pulse (a one-pulse bracket): half a pulse
//               that corrects this reading (back toward the reading before), then HANDOVER;
//               with HALF_COUNT = 1, a count after that half pulse (half_q): e = 0 hands
//               over, else a quarter pulse that corrects that reading, then HANDOVER.
//             A sign change after a longer train is no bracket: the trim goes on (the gain
//             halves unless the train taught one), and a one-pulse bracket or e = 0 follows.
//             loop_mode open: it stays and keeps trimming from a fresh reading.
//   The gain (pulses per count of e, in eighths, 1/8 to 127/8) starts at GAIN_INIT_X8 / 8. It
//             is learned from the ring itself: when a counted train of P pulses moved e by
//             D >= LEARN_D counts (same window), gain = P / D, if that move was no shorter (in
//             counts of W_FINE) than the one the gain in use was learned from. When e changes
//             sign without such a measurement, the gain halves. From coarse to fine it is
//             divided by W_FINE / W_COARSE, rounded (a count of e is that much finer).
//   HANDOVER  pd_en 1; counts of W_LOCK back to back; abs(e) <= LOCK_IN: LOCKED; after
//             HANDOVER_MAX counts outside it: BAND, a new search from the current band.
//   LOCKED    pd_en 1, lock 1; counts of W_LOCK for ever; abs(e) > LOCK_OUT: a loss (counted),
//             BAND from the current band. loop_mode hold: stays whatever the count, except a
//             count with no fdiv edge (N = 0: the ring or the dividers dead), a loss in every
//             mode.
//   CAL_FAIL  cal_fail 1, vctl preset; it stays until a restart (a write to CTRL that is not
//             clear-only) or a reset: from a failed band search at an end band, or from the
//             training's time-out. cal_cause (STATUS.cal_cause) says which: CAL_CAUSE_BAND
//             (the end band more than W_BAND / 8 off), CAL_CAUSE_NO_COUNT (the same with no
//             fdiv edge in that count), CAL_CAUSE_TIMEOUT; it is kept across restarts and
//             cleared by a lock or a reset, so a host that restarts sees the last failure.
//   IDLE      as RESET but ring_en 1; until a restart.
// The training's time-out: train_q counts every clk_ref cycle of START, BAND, TRIM_COARSE,
// TRIM_FINE and HANDOVER since the last restart, across hand-over retries and the searches
// after a loss of lock; LOCKED pauses it. At TRAIN_CYCLES it is CAL_FAIL. A lock held for
// LOCK_KEEP cycles without a break clears it: a slice that has stayed locked that long has
// trained, and a later loss of lock starts a new training with the whole budget. loop_mode
// open stops the count once the fine trim has converged (it never hands over by design).
// restart (a write to CTRL that is not clear-only, from harx_regs) goes to START from
// start_band in any state and clears the statistics; it clears the time-out only where no
// training runs (LOCKED, CAL_FAIL, IDLE), so a host that rewrites CTRL more often than
// TRAIN_CYCLES still meets CAL_FAIL TRAIN_CYCLES after its first write. Every output to the
// analog is registered, decoded from the state one cycle before (tup and tdn: the AND of a
// rising-edge and a falling-edge flop, below, gated by the clk_word watchdog).
//
// Accuracy at the hand-over, by construction. Let x be the ring's error (ppm), u and d the
// ring's move for one whole up and down pulse (6.4 ns), and q_u, q_d the part of it that the
// pump's switch gives whatever the pulse's length (its charge): a pulse of a fraction k of a
// cycle moves the ring k (s - q) + q, so a half pulse h = (s + q) / 2 and a quarter
// (s + 3 q) / 4. From the corners' cp.txt and lf.txt (the block runs of 647b173: trim_dv less
// itrim x 6.4 ns / (C1 + C2)) the switch gives +14.2 / -1.5 % of the up / down step at tt,
// +17.0 / -1.1 % at ss, +12.5 / -1.5 % at ff (the up switch's charge, 0.52 to 0.56 mV; a
// 3.2 ns pulse was not run on the pump itself). The corners' steps at their hand-overs on the
// drawn ring's extraction (docs/notes/logic-trim-step-range.md): tt 1,219 / 1,044 ppm (band 4,
// 1.648 GHz/V), ss 837 / 677 (band 7, 1.345 GHz/V), ff 1,689 / 1,535 (band 1, 1.884 GHz/V).
//   e = 0 at W_FINE = 1024: |x| < 1 / 1024 = 977 ppm, whatever the step.
//   A one-pulse bracket, the pulse of step a up (a = u): the target lies within the pulse, the
//   ring at its top; the half pulse down leaves |x| <= max(h_d, u - h_d). Down (a = d):
//   max(h_u, d - h_u). No other bracket ends the trim.
//   tt: h_u = 696, h_d = 514 ppm: max(514, 705) and max(696, 348): 705 ppm.
//   ss: h_u = 490, h_d = 335: max(335, 502) and max(490, 187): 502 ppm.
//   ff: h_u = 950, h_d = 756: max(756, 933) and max(950, 585): 950 ppm, the worst: a one-pulse
//   bracket made by a down pulse, the target at its bottom (where that pulse left the ring),
//   and the half up pulse, its switch charge included, 50 ppm short of the window.
//   So every hand-over at the corners' steps is within 977 ppm (e = 0) by construction. The
//   bracket's bound stays below 1,000 ppm while u + q_u < 2,000 and u - (d + q_d) / 2 < 1,000:
//   with +20 / -2 % of switch charge and u = d, up to 1,666 ppm a pulse.
//   Two-pulse brackets are gone: at ff's steps their bound, 2u - d - h_d, was 1,087 ppm with
//   the switch's charge (1,076 without). GAIN_INIT_X8 (below) keeps every unlearned reading of
//   |e| = 1 to one pulse, and a sign change after any longer train goes on trimming.
//   Steps up to 2,000 ppm need one more halving: a one-pulse bracket of 2,000 ppm leaves at
//   least 1,000 ppm to a single move. HALF_COUNT = 1 gives it: a count after the half pulse
//   (e = 0: within 977; else its sign says the side, h or a - h wide) and a quarter pulse
//   that way: |x| <= max(r_c, w - r_c), w the side, r_c that way's quarter pulse; at 2,000 /
//   2,000 ppm with +20 / -2 %: 800 ppm; at 2,000 / 1,626: 821 ppm (with the quarter's 1.6 ns
//   10 % off: at most 863). It costs a fine count (6.6 us) at every bracket's end, and the
//   lock time does not fit the 40 us: with it the logic bench's ff.lock_band_7 and
//   ff.trim_step_1000 did not lock within 40 us, and 24 of the sweeps' 570 runs did not lock
//   (docs/notes/logic-trim-further-halving.md). HALF_COUNT is 0, and steps above about 1,660
//   ppm are not covered.
//   The bound is on the ring's mean over the count (6.6 us); the supply ripple moves the ring
//   about it by the pushing times the ripple (25 mVpp at 61 MHz/V at ss: +-152 ppm).
//   tests/logic/seq/sweep.sh runs the corners' steps with their own switch charges and ten
//   other steps (480 to 1,600 ppm, u / d up to 1.16) with +20 / -2 %, 494 runs; sweep.sh 2000
//   runs 2,000 ppm (76 runs); their figures are in docs/notes/logic-trim-further-halving.md.
//
// Constants and their reasons (defaults; clk_ref 6.4 ns):
//   W_BAND 64        a band count resolves 1.6 % (one edge), against band steps of 7 to 13 %;
//                    128 made the search from the far band (8 counts) too long at ss
//                    (docs/notes/logic-band-window-lock-time.md).
//   W_COARSE 256     one edge is 3,906 ppm, 2.3 to 5.8 pulses at the corners' 677 to 1,689
//                    ppm: a train to within a few pulses.
//   W_FINE 1024      e = 0 means within 977 ppm, inside the specification's 1,000 ppm; the
//                    longest window W_BITS = 11 holds.
//   W_LOCK 256       the monitor's count: 1.64 us a judgement, 3,906 ppm an edge.
//   SETTLE 36        230 ns after the preset engages, from harx_cp's own settling at its
//                    slowest corner: the preset's path (the switch and vref's source, 544 /
//                    1,153 / 272 ohm at tt / ss / ff) and R1 into C1 are (R + R1) x C1 = 18.7 /
//                    40.0 / 9.2 ns (circuits/harx_cp.sp, its bench), and its bench takes vctl
//                    from the far end of the fine range (1.7 V) to within 5 mV of vref in 93.7 /
//                    219.9 / 47.5 ns. 230 ns is 5.7 of ss's time constants past a 0.5 V step
//                    (3 mV left), and 10 ns past its 5 mV from 1.7 V: 5 mV moves the ring 0.14 %
//                    at ss's 1.35 GHz/V (0.19 % at ff's 1.88 GHz/V within its 47.5 ns), a tenth
//                    of a band count's one-edge 1.6 %, and the preset goes on pulling through
//                    the count (410 ns). It covers SETTLE_SHORT. (16 cycles, 102 ns, was 2.6 of
//                    ss's time constants, from a 10 ns one that was not harx_cp's.)
//   SETTLE_SHORT 4   after a band step or a pulse train: the count's synchroniser and
//                    difference hold edges up to 3 cycles old, so a count started 4 cycles
//                    on sees only the new frequency; a pulse's vctl step settles in R1 x C2
//                    (139 to 301 ohm x 0.15 to 0.18 pF over the corners' tables, at most about
//                    55 ps) and a band switch in well under 1 ns.
//   START_CYCLES 16, DIV_RST_CYCLES 8  ring_en rises first; the ring runs from its held state
//                    within about 1.5 ns (the model bench's tuning runs measure from 1.5 ns
//                    after the release), so the dividers leave reset 51 ns later on full
//                    swings, and the Gray counter and its synchroniser run 8 cycles more
//                    before the first band's settle.
//   TRAIN_CYCLES 6250  the specification's 40 us lock budget, 40 us / 6.4 ns, counted from the
//                    sequencer's start (S_START, after its reset synchroniser releases or a
//                    restart), a few cycles after reset itself (tb_seq measured cal_fail 6,254
//                    cycles after the release): a training that has not locked by then has
//                    missed the specification, and cal_fail says so instead of retrying for ever.
//   LOCK_KEEP 6250   the same 40 us: a lock held as long as a whole training may take is a
//                    trained slice; the live-locks met (a phase loop that drags the ring off,
//                    a monitor that loses the lock again) hold it for a few counts only.
//                    (TRIM_MAX, 48 trim counts a search, is gone: its budget started again at
//                    each search, and the time-out bounds the whole training instead.)
//   COARSE_DONE 1    abs(e) <= 1 at W_COARSE (within 7,812 ppm, 4.6 to 11.5 pulses): the fine
//                    trim's first train closes it. 0 let the coarse trim dither between
//                    e = +1 and -1 as the fine trim did (docs/notes/logic-fine-trim-dither.md).
//   GAIN_INIT_X8 44  5.5 pulses per coarse count (710 ppm a pulse), 11 eighths per fine
//                    count after the ratio: (abs(e) x 11 + 4) / 8 is one pulse for abs(e) = 1,
//                    and 44 is the largest initial gain with that (48 gives 12 eighths, two
//                    pulses): no unlearned reading of abs(e) = 1 sends two pulses. It lies
//                    within 2.4 of the corners' 677 to 1,689 ppm until learned. 32 (977 ppm a
//                    pulse) was tried: the logic bench's tt.trim_step_480 and tt.trim_step_560
//                    crept one pulse a count and did not lock within 40 us.
//   LEARN_D 4        a learned gain P / D comes from two readings, each within one edge, so D
//                    is within 2 of the true change: D >= 4 keeps the error within a factor
//                    of 2 either way, no worse than the initial gain's.
//   COARSE_PULSES_MAX 63, FINE_PULSES_MAX 15  a coarse train of 63 pulses moves 4.3 to
//                    10.6 % at the corners' steps, half a band step (3.5 to 6.5 %) at least; a
//                    fine train of 15 moves 10,155 to 25,335 ppm, past any error COARSE_DONE
//                    leaves (7,812); each cap bounds a train's time (126 and 30 cycles) when a
//                    reading saturates.
//   LOCK_IN 2        a ring handed over within 1,000 ppm with the data at +-100 ppm counts
//                    within one edge of W_LOCK (0.28 edge plus the count's one); one more
//                    edge (7,812 ppm in all) lets the phase loop settle from its hand-over step
//                    without failing the first count.
//   LOCK_OUT 8       3.1 %: far beyond the phase loop's hold (it keeps the ring at the data's
//                    rate, +-100 ppm) and its bang-bang step (0.8 to 1.3 %), and under half a
//                    band step (3.5 to 6.5 %), so a loss is a ring that has left the loop.
//   HANDOVER_MAX 8   8 counts (13 us) for the phase loop to bring a count within LOCK_IN
//                    before a new search; a loop that captures does so in its first count (in
//                    the logic bench on the tt, ss and ff tables each of 54 locks came 1.66 to
//                    1.69 us, one count, after its one hand-over), so 8 spares several spoiled
//                    counts while the time-out still ends a loop that never captures.
//   QUIET_MAX 8      the clk_ref watchdog (end of this file): 9 clk_word edges without a
//                    change of clk_ref's toggle, against at most 5 while clk_ref runs.
//   HALF_COUNT 0     the further halving (a count at the bracket's half point, then a quarter
//                    pulse) is left out: its lock time does not fit the 40 us (above).
// Sizes: counts are CNT_BITS = 16 wide (COUNT.N), windows W_BITS = 11 (up to 1024); e is one bit
// wider and signed; the trim works on e saturated to +-127 (above any pulse limit). The gain is
// 7 bits (eighths); the division 8 P / D takes 10 cycles of shift and subtract (CALC_CYCLES 14
// with its operands, the gain, the product and the train's length, each in a cycle of its own).
// The window ratios W_COARSE / W_BAND and W_FINE / W_COARSE must be powers of 2. The
// statistics are the TRIM register's fields (16, 8, 8 bits, saturating); train_q and held_q
// are 13 bits (6250).
module harx_seq
  import harx_regs_pkg::*;
#(
  parameter int W_BAND            = 64,
  parameter int W_COARSE          = 256,
  parameter int W_FINE            = 1024,
  parameter int W_LOCK            = 256,
  parameter int SETTLE            = 36,
  parameter int SETTLE_SHORT      = 4,
  parameter int START_CYCLES      = 16,
  parameter int DIV_RST_CYCLES    = 8,
  parameter int TRAIN_CYCLES      = 6250,
  parameter int LOCK_KEEP         = 6250,
  parameter int COARSE_DONE       = 1,
  parameter int GAIN_INIT_X8      = 44,  // 5.5 pulses per coarse count: 710 ppm a pulse
  parameter int LEARN_D           = 4,
  parameter int COARSE_PULSES_MAX = 63,
  parameter int FINE_PULSES_MAX   = 15,
  parameter int LOCK_IN           = 2,
  parameter int LOCK_OUT          = 8,
  parameter int HANDOVER_MAX      = 8,
  parameter int QUIET_MAX         = 8,
  parameter int HALF_COUNT        = 0,
  parameter int W_BITS            = 11,
  parameter int CNT_BITS          = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  // the ring's word clock (ring / 16): the quarter pulse and the clk_ref watchdog
  input  logic                clk_word,
  input  logic                rst_word_n,
  // from the register block (CTRL)
  input  logic                restart,
  input  logic                enable,
  input  logic [2:0]          start_band,
  input  logic                force_band,
  input  logic [2:0]          forced_band,
  input  logic [1:0]          loop_mode,
  // the frequency counter
  output logic                cnt_start,
  output logic [W_BITS-1:0]   cnt_window,
  input  logic                cnt_done,
  input  logic [CNT_BITS-1:0] cnt_value,
  // to the analog (registered)
  output logic [2:0]          band,
  output logic                pd_en,
  output logic                tup,
  output logic                tdn,
  output logic                ring_en,
  output logic                vctl_preset,
  output logic                div_rst_n,
  output logic                lock,
  output logic                cal_fail,
  output logic [1:0]          cal_cause,
  // status (STATUS, COUNT, TRIM)
  output logic [3:0]          state,
  output logic [15:0]         last_n,
  output logic [15:0]         last_w,
  output logic [15:0]         trim_pulses,
  output logic [7:0]          trim_counts,
  output logic [7:0]          losses
);

  // ---- constants -------------------------------------------------------------------------------
  localparam logic [3:0] S_RESET  = ST_RESET[3:0];
  localparam logic [3:0] S_START  = ST_START[3:0];
  localparam logic [3:0] S_BAND   = ST_BAND[3:0];
  localparam logic [3:0] S_COARSE = ST_TRIM_COARSE[3:0];
  localparam logic [3:0] S_FINE   = ST_TRIM_FINE[3:0];
  localparam logic [3:0] S_HANDO  = ST_HANDOVER[3:0];
  localparam logic [3:0] S_LOCKED = ST_LOCKED[3:0];
  localparam logic [3:0] S_FAIL   = ST_CAL_FAIL[3:0];
  localparam logic [3:0] S_IDLE   = ST_IDLE[3:0];

  localparam logic [2:0] STEP_SETTLE = 3'd0;
  localparam logic [2:0] STEP_COUNT  = 3'd1;
  localparam logic [2:0] STEP_CALC   = 3'd2;
  localparam logic [2:0] STEP_PULSE  = 3'd3;
  localparam logic [2:0] STEP_HALT   = 3'd4;
  localparam logic [2:0] STEP_E      = 3'd5;   // a count ended: abs(e) and its saturation
  localparam logic [2:0] STEP_JUDGE  = 3'd6;   // the count judged

  localparam int E_BITS      = CNT_BITS + 1;          // e = N - W, signed
  localparam int TIMER_BITS  = $clog2(((SETTLE > START_CYCLES) ? SETTLE : START_CYCLES) + 1);
  localparam int TRAIN_BITS  = $clog2(((TRAIN_CYCLES > LOCK_KEEP) ? TRAIN_CYCLES : LOCK_KEEP) + 1);
  localparam int HO_BITS     = $clog2(HANDOVER_MAX + 1);
  localparam int PULSE_BITS  = $clog2(COARSE_PULSES_MAX + 1);
  localparam int DIV_BITS    = 10;                    // 8 P + D / 2 <= 8 x 63 + 63
  localparam int CALC_CYCLES = DIV_BITS + 4;     // operands, division, gain, product, train
  localparam int B2C_SHIFT   = $clog2(W_COARSE / W_BAND);
  localparam int C2F_SHIFT   = $clog2(W_FINE / W_COARSE);

  localparam logic [CNT_BITS-1:0]   BAND_MISS   = CNT_BITS'(W_BAND / 8);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_SHORT_T = TIMER_BITS'(SETTLE - SETTLE_SHORT);
  localparam logic [TIMER_BITS-1:0] START_LAST  = TIMER_BITS'(START_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] DIV_RST_T   = TIMER_BITS'(DIV_RST_CYCLES);
  localparam logic [6:0]            GAIN_INIT   = 7'(GAIN_INIT_X8);
  localparam logic signed [8:0]     LEARN_DELTA = 9'(LEARN_D);
  localparam logic [1:0]            MODE_HOLD   = LOOP_MODE_HOLD[1:0];
  localparam logic [1:0]            MODE_OPEN   = LOOP_MODE_OPEN[1:0];

  // ---- state -----------------------------------------------------------------------------------
  logic [3:0]            state_q;
  logic [2:0]            step_q;
  logic [TIMER_BITS-1:0] timer_q;
  logic [2:0]            band_q;
  // band search
  logic                  have_prev_q;   // a previous band's count exists in this search
  logic [2:0]            prev_band_q;
  logic [CNT_BITS-1:0]   prev_ae_q;
  logic                  prev_neg_q;
  // trims
  logic [6:0]            gain_q;        // pulses per count of e, in eighths
  logic                  tr_prev_q;     // a reading with a train after it exists in this stage
  logic signed [7:0]     tr_prev_e_q;   // that reading (saturated)
  logic [PULSE_BITS-1:0] tr_prev_p_q;   // that train's pulses (its direction: tr_prev_e_q < 0)
  logic                  tr_virt_q;     // that reading was the band's (a bound, not a count)
  logic                  calc_virt_q;   // CALC works on the band's reading (for tr_virt_q)
  logic                  to_fine_q;     // CALC: the gain only, then TRIM_FINE
  logic signed [7:0]     tr_e_q;        // the reading being worked on in CALC
  logic [6:0]            tr_ae_q;       // its abs
  logic [13:0]           prod_q;        // abs(e) x gain (eighths)
  logic                  learn_q;       // CALC: the gain from the division
  logic [9:0]            best_d_q;      // the learned gain's D, in counts of W_FINE (0: none)
  logic [9:0]            d_fine;        // CALC: delta_q in counts of W_FINE
  logic signed [8:0]     delta_q;       // CALC: the last train's effect on e
  logic                  flip_q;        // CALC: e changed sign (halve, unless learned)
  logic [3:0]            calc_i_q;
  logic [DIV_BITS-1:0]   div_num_q;
  logic [6:0]            div_den_q;
  logic [7:0]            div_rem_q;
  logic [DIV_BITS-1:0]   div_quo_q;
  logic                  converged_q;   // loop_mode open: the fine trim reached its tolerance
  logic                  half_q;        // the ring sits at a one-pulse bracket's half point
  logic                  pulse_half_q;  // the train is one half pulse
  logic                  pulse_qtr_q;   // the train is one quarter pulse (on clk_word)
  logic                  ho_next_q;     // hand over once the pulse train ends
  logic [PULSE_BITS-1:0] pulses_left_q;
  logic                  pulse_hi_q;
  logic                  pulse_up_q;
  // hand-over
  logic [HO_BITS-1:0]    ho_fails_q;
  // the training's time-out
  logic [TRAIN_BITS-1:0] train_q;       // clk_ref cycles of training since the restart
  logic [TRAIN_BITS-1:0] held_q;        // clk_ref cycles in LOCKED without a break
  // the counter's start
  logic                  cnt_start_q;
  // the cause of the last CAL_FAIL (STATUS.cal_cause), kept until a lock or a reset
  logic [1:0]            cause_q;
  localparam logic [1:0] CAUSE_NONE     = CAL_CAUSE_NONE[1:0];
  localparam logic [1:0] CAUSE_BAND     = CAL_CAUSE_BAND[1:0];
  localparam logic [1:0] CAUSE_TIMEOUT  = CAL_CAUSE_TIMEOUT[1:0];
  localparam logic [1:0] CAUSE_NO_COUNT = CAL_CAUSE_NO_COUNT[1:0];

  // ---- the window of the current state ---------------------------------------------------------
  logic [15:0] win_cur;
  always_comb begin
    case (state_q)
      S_BAND:   win_cur = 16'(W_BAND);
      S_COARSE: win_cur = 16'(W_COARSE);
      S_FINE:   win_cur = 16'(W_FINE);
      default:  win_cur = 16'(W_LOCK);   // HANDOVER, LOCKED
    endcase
  end
  assign cnt_window = win_cur[W_BITS-1:0];
  assign cnt_start  = cnt_start_q;

  // ---- judging a count -------------------------------------------------------------------------
  // A count is judged two cycles after it ends, from registers: e = N - W (STEP_COUNT to
  // STEP_E), then abs(e) and its saturation (STEP_E to STEP_JUDGE), so that no cycle holds a
  // subtraction, a negation and the decisions that follow.
  logic signed [E_BITS-1:0] e_raw;
  logic signed [E_BITS-1:0] e_q;
  logic                     e_neg;
  logic                     e_zero;
  logic [CNT_BITS-1:0]      ae;
  logic [6:0]               ae_sat;         // abs(e) saturated at 127
  logic                     at_end;         // the band search can step no further
  logic [2:0]               band_step;      // the next band of the search
  logic                     counted;        // a count of this calibration has just ended
  logic                     judged;         // ... and is judged now

  assign e_raw  = $signed({1'b0, cnt_value}) - $signed({1'b0, win_cur});
  assign e_neg  = e_q[E_BITS-1];

  // A done in the cycle that delivers a new start belongs to an abandoned count: ignored.
  assign counted    = (step_q == STEP_COUNT) && cnt_done && !cnt_start_q;
  assign judged     = (step_q == STEP_JUDGE);

  // e < 0: too slow, step up (faster); e > 0: step down.
  assign at_end    = e_neg ? (band_q == 3'd7) : (band_q == 3'd0);
  assign band_step = e_neg ? band_q + 3'd1 : band_q - 3'd1;

  // The training's time-out counts in these states.
  logic training;
  assign training = ((state_q == S_START) || (state_q == S_BAND) || (state_q == S_COARSE) ||
                     (state_q == S_FINE) || (state_q == S_HANDO)) &&
                    !((loop_mode == MODE_OPEN) && converged_q);

  // ---- the band search's end: its reading, scaled to W_COARSE ----------------------------------
  logic                 search_back;        // the previous band is the nearer one
  logic [CNT_BITS-1:0]  ae_band;            // the chosen band's abs(e) at W_BAND
  logic                 neg_band;
  logic [CNT_BITS+B2C_SHIFT-1:0] ae_band_c; // ... at W_COARSE

  assign search_back = !e_zero && have_prev_q && (e_neg != prev_neg_q) && (prev_ae_q < ae);
  assign ae_band     = search_back ? prev_ae_q : ae;
  assign neg_band    = search_back ? prev_neg_q : e_neg;
  // The band's count is within one edge, so its error is above abs(e) - 1 edges: the first
  // coarse train takes (abs(e) - 1) x W_COARSE / W_BAND, which the quantisation never makes an
  // overshoot. abs(e) <= 1 says too little (up to 2 edges, 3 % at W_BAND = 64): a coarse count.
  assign ae_band_c   = (ae_band > CNT_BITS'(1)) ? ((CNT_BITS+B2C_SHIFT)'(ae_band - 1'b1) << B2C_SHIFT)
                                                : '0;

  // ---- a trim reading: what follows it ---------------------------------------------------------
  // The reading is the count's e, or (at TRIM_COARSE's start) the band's.
  logic                 rd_virtual;          // the reading is the band's
  logic signed [7:0]    rd_e;               // the reading, saturated to +-127
  logic                 rd_neg;
  logic [6:0]           rd_ae;
  logic                 rd_coarse_done;
  logic                 bracket;             // the target lies within the last train (fine)
  logic                 fine_done;           // the fine trim ends with this reading
  logic signed [8:0]    rd_delta;            // the last train's effect on e, in its direction

  assign rd_virtual     = (state_q == S_BAND);
  assign rd_ae          = rd_virtual ? ((ae_band_c > (CNT_BITS+B2C_SHIFT)'(127)) ? 7'd127
                                                                               : ae_band_c[6:0])
                                     : ae_sat;
  assign rd_neg         = rd_virtual ? neg_band : e_neg;
  assign rd_e           = rd_neg ? -$signed({1'b0, rd_ae}) : $signed({1'b0, rd_ae});
  assign rd_coarse_done = ({1'b0, rd_ae} <= 8'(COARSE_DONE));
  // A nonzero e has the sign of the ring's error, so a fine reading whose sign is opposite to
  // the one before, after a train of one pulse, brackets the target within that pulse (the
  // accuracy argument is at the top of this file). The ring is at the bracket's end: half a
  // pulse back (toward the reading before) puts it near the middle (half_q), whose count says
  // on which side the target lies, and a quarter pulse that way ends the trim. A sign change
  // after a longer train is no bracket: the next train (its gain halved) goes back, and a
  // bracket of one pulse follows. Without the bracket the count's one-edge quantisation can
  // keep the ring dithering around e = 0 for many counts (docs/notes/logic-fine-trim-dither.md).
  assign bracket    = (state_q == S_FINE) && (rd_e != 8'sd0) && tr_prev_q && !half_q &&
                      (rd_neg != tr_prev_e_q[7]) && (tr_prev_p_q == PULSE_BITS'(1));
  assign fine_done  = (state_q == S_FINE) && ((rd_e == 8'sd0) || bracket || half_q);
  // tup raises e, tdn lowers it: the train's effect measured in its own direction.
  assign rd_delta   = tr_prev_e_q[7] ? (9'(rd_e) - 9'(tr_prev_e_q)) : (9'(tr_prev_e_q) - 9'(rd_e));

  // ---- CALC: the gain and the train ------------------------------------------------------------
  logic [6:0]        gain_new;
  logic [13:0]       prod;                  // abs(e) x gain (eighths)
  logic [10:0]       pulses_raw;            // rounded to whole pulses
  logic [PULSE_BITS-1:0] pulses_cap;
  logic [PULSE_BITS-1:0] pulses_new;
  logic [8:0]        rem_shift;

  assign gain_new   = learn_q ? ((div_quo_q > DIV_BITS'(127)) ? 7'd127 :
                                 (div_quo_q == '0) ? 7'd1 : div_quo_q[6:0])
                    : (flip_q ? ((gain_q > 7'd1) ? {1'b0, gain_q[6:1]} : 7'd1) : gain_q);
  assign prod       = {7'd0, tr_ae_q} * {7'd0, gain_q};
  // a learned gain replaces the one in use only when its train moved e as far or farther (in
  // counts of W_FINE): a longer move has the smaller relative error (D within 2 counts)
  assign d_fine     = delta_q[8] ? 10'd0 :
                      (state_q == S_COARSE) ? (10'(delta_q[7:0]) << C2F_SHIFT) : 10'(delta_q[7:0]);
  // the gain a coarse count's train carries into the fine trim (a count W_FINE / W_COARSE times
  // finer), at least one eighth of a pulse
  logic [6:0] gain_c2f;
  logic [6:0] gain_c2f_r;                   // rounded: (gain + W_FINE / W_COARSE / 2) / ratio
  assign gain_c2f_r = 7'(({1'b0, gain_q} + 8'((1 << C2F_SHIFT) >> 1)) >> C2F_SHIFT);
  assign gain_c2f   = (gain_c2f_r == 7'd0) ? 7'd1 : gain_c2f_r;
  assign pulses_raw = 11'((prod_q + 14'd4) >> 3);
  assign pulses_cap = (state_q == S_COARSE) ? PULSE_BITS'(COARSE_PULSES_MAX)
                                            : PULSE_BITS'(FINE_PULSES_MAX);
  // A fine reading of +-1 after a train of P pulses from the same +-1: both readings put the
  // ring within two counts on the same side, so it now lies within (2 counts - P steps), and
  // the train aims at that interval's middle: gain - P / 2 pulses (at least one).
  logic        creep;
  logic [13:0] prod_creep;                  // prod_q less P / 2 pulses (eighths), at least 0
  logic [10:0] pulses_creep;
  assign creep        = (state_q == S_FINE) && (tr_ae_q == 7'd1) && tr_prev_q &&
                        (tr_e_q == tr_prev_e_q);
  assign prod_creep   = (prod_q > 14'({tr_prev_p_q, 2'd0})) ? prod_q - 14'({tr_prev_p_q, 2'd0}) : 14'd0;
  assign pulses_creep = 11'((prod_creep + 14'd4) >> 3);
  assign pulses_new = creep ? ((pulses_creep == 11'd0) ? PULSE_BITS'(1) :
                               (pulses_creep > 11'(pulses_cap)) ? pulses_cap : pulses_creep[PULSE_BITS-1:0]) :
                      (pulses_raw > 11'(pulses_cap)) ? pulses_cap :
                      (pulses_raw == 11'd0) ? PULSE_BITS'(1) : pulses_raw[PULSE_BITS-1:0];
  // One step of the restoring division.
  assign rem_shift  = {div_rem_q, div_num_q[DIV_BITS-1]};

  // CALC's steps: 0 the division's operands, 1 .. DIV_BITS the division, DIV_BITS + 1 the gain,
  // DIV_BITS + 2 the product, DIV_BITS + 3 the train.
  localparam logic [3:0] CALC_OPS   = 4'd0;
  localparam logic [3:0] CALC_GAIN  = 4'(DIV_BITS + 1);
  localparam logic [3:0] CALC_PROD  = 4'(DIV_BITS + 2);
  localparam logic [3:0] CALC_TRAIN = 4'(CALC_CYCLES - 1);

  // ---- the sequence ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= S_RESET;
      step_q        <= STEP_HALT;
      timer_q       <= '0;
      band_q        <= CTRL_START_BAND_RESET[2:0];
      have_prev_q   <= 1'b0;
      prev_band_q   <= 3'd0;
      prev_ae_q     <= '0;
      prev_neg_q    <= 1'b0;
      gain_q        <= GAIN_INIT;
      best_d_q      <= '0;
      tr_prev_q     <= 1'b0;
      tr_prev_e_q   <= '0;
      tr_prev_p_q   <= '0;
      tr_virt_q     <= 1'b0;
      calc_virt_q   <= 1'b0;
      to_fine_q     <= 1'b0;
      tr_e_q        <= '0;
      tr_ae_q       <= '0;
      prod_q        <= '0;
      learn_q       <= 1'b0;
      delta_q       <= '0;
      flip_q        <= 1'b0;
      calc_i_q      <= '0;
      div_num_q     <= '0;
      div_den_q     <= '0;
      div_rem_q     <= '0;
      div_quo_q     <= '0;
      converged_q   <= 1'b0;
      half_q        <= 1'b0;
      pulse_half_q  <= 1'b0;
      pulse_qtr_q   <= 1'b0;
      cause_q       <= CAUSE_NONE;
      train_q       <= '0;
      held_q        <= '0;
      ho_next_q     <= 1'b0;
      pulses_left_q <= '0;
      pulse_hi_q    <= 1'b0;
      pulse_up_q    <= 1'b0;
      ho_fails_q    <= '0;
      cnt_start_q   <= 1'b0;
      e_q           <= '0;
      e_zero        <= 1'b0;
      ae            <= '0;
      ae_sat        <= '0;
      last_n        <= '0;
      last_w        <= '0;
      trim_pulses   <= '0;
      trim_counts   <= '0;
      losses        <= '0;
    end else begin
      cnt_start_q <= 1'b0;

      if (counted) begin
        last_n <= cnt_value;
        last_w <= win_cur;
      end

      if (restart || state_q == S_RESET) begin
        // ---- (re)start from start_band ----
        state_q     <= S_START;
        step_q      <= STEP_HALT;
        timer_q     <= '0;
        band_q      <= start_band;
        have_prev_q <= 1'b0;
        ho_fails_q  <= '0;
        pulse_hi_q  <= 1'b0;
        ho_next_q   <= 1'b0;
        half_q      <= 1'b0;
        converged_q <= 1'b0;
        // The time-out's budget starts again only where no training runs (LOCKED, CAL_FAIL,
        // IDLE, RESET): a restart inside a training keeps counting it, so a host that
        // rewrites CTRL more often than TRAIN_CYCLES still meets CAL_FAIL.
        if ((state_q == S_RESET) || (state_q == S_LOCKED) || (state_q == S_FAIL) ||
            (state_q == S_IDLE))
          train_q   <= '0;
        held_q      <= '0;
        trim_pulses <= '0;
        trim_counts <= '0;
        losses      <= '0;
        // a restart inside the coarse trim's last CALC must not carry its hand-on to the
        // fine trim, nor a half pulse, into the next training's first train
        to_fine_q   <= 1'b0;
        pulse_half_q <= 1'b0;
        pulse_qtr_q <= 1'b0;
      end else begin
        // ---- the step inside a state ----
        case (step_q)
          STEP_SETTLE: begin
            if (timer_q == SETTLE_LAST) begin
              step_q      <= STEP_COUNT;
              cnt_start_q <= 1'b1;
              if (ho_next_q) begin
                // The quarter pulse that ends the trim has settled: hand over (the count
                // starts in HANDOVER, of W_LOCK).
                state_q    <= S_HANDO;
                ho_next_q  <= 1'b0;
                ho_fails_q <= '0;
              end
            end else begin
              timer_q <= timer_q + 1'b1;
            end
          end
          STEP_CALC: begin
            calc_i_q <= calc_i_q + 4'd1;
            if (calc_i_q == CALC_OPS) begin
              // 8 P / D rounded: (8 P + D / 2) / D; learn only from a train that moved e by
              // LEARN_D or more.
              learn_q   <= learn_q && (delta_q >= LEARN_DELTA) && (d_fine >= best_d_q);
              div_num_q <= DIV_BITS'({tr_prev_p_q, 3'd0}) + DIV_BITS'(delta_q[8:1]);
              div_den_q <= (delta_q > 9'sd127) ? 7'd127 : delta_q[6:0];
              div_rem_q <= '0;
              div_quo_q <= '0;
            end else if (calc_i_q == CALC_GAIN) begin
              gain_q <= gain_new;
              if (learn_q)     best_d_q <= d_fine;
              else if (flip_q) best_d_q <= '0;
            end else if (calc_i_q == CALC_PROD) begin
              prod_q <= prod;
            end else if (calc_i_q == CALC_TRAIN && to_fine_q) begin
              // The coarse trim's end: its last train's gain, a count of W_FINE finer, into
              // TRIM_FINE (no train).
              to_fine_q <= 1'b0;
              state_q   <= S_FINE;
              step_q    <= STEP_SETTLE;
              timer_q   <= SETTLE_SHORT_T;
              gain_q    <= gain_c2f;
              tr_prev_q <= 1'b0;
            end else if (calc_i_q == CALC_TRAIN) begin
              // The train's length from the new gain.
              tr_prev_q     <= 1'b1;
              tr_virt_q     <= calc_virt_q;
              tr_prev_e_q   <= tr_e_q;
              tr_prev_p_q   <= pulses_new;
              pulse_up_q    <= tr_e_q[7];
              pulse_half_q  <= 1'b0;
              pulse_qtr_q   <= 1'b0;
              pulses_left_q <= pulses_new;
              pulse_hi_q    <= 1'b1;
              step_q        <= STEP_PULSE;
            end else begin
              // One step of the restoring division.
              div_num_q <= {div_num_q[DIV_BITS-2:0], 1'b0};
              if (rem_shift >= {2'd0, div_den_q}) begin
                div_rem_q <= 8'(rem_shift - {2'd0, div_den_q});
                div_quo_q <= {div_quo_q[DIV_BITS-2:0], 1'b1};
              end else begin
                div_rem_q <= rem_shift[7:0];
                div_quo_q <= {div_quo_q[DIV_BITS-2:0], 1'b0};
              end
            end
          end
          STEP_PULSE: begin
            if (pulse_hi_q) begin
              pulse_hi_q <= 1'b0;
              if (trim_pulses != 16'hffff) trim_pulses <= trim_pulses + 16'd1;
            end else if (pulses_left_q == PULSE_BITS'(1)) begin
              // the train's end; after a quarter pulse the settle also covers its crossing to
              // clk_word and the pulse itself (below), and ho_next_q hands over after it
              step_q  <= STEP_SETTLE;
              timer_q <= SETTLE_SHORT_T;
            end else begin
              pulses_left_q <= pulses_left_q - 1'b1;
              pulse_hi_q    <= 1'b1;
            end
          end
          STEP_COUNT: begin
            if (counted) begin
              e_q    <= e_raw;
              step_q <= STEP_E;
            end
          end
          STEP_E: begin
            e_zero <= (e_q == '0);
            // abs(e) fits in CNT_BITS: e lies between -W (at most 1024) and 2^CNT_BITS - 1 - W.
            ae     <= e_neg ? CNT_BITS'(-e_q) : CNT_BITS'(e_q);
            ae_sat <= (e_neg ? (-e_q > E_BITS'(127)) : (e_q > E_BITS'(127))) ? 7'd127
                      : (e_neg ? 7'(-e_q) : 7'(e_q));
            step_q <= STEP_JUDGE;
          end
          STEP_JUDGE: step_q <= STEP_HALT;   // each state below moves on from here
          default: ;   // STEP_HALT waits
        endcase

        // ---- the states ----
        case (state_q)
          S_START: begin
            if (timer_q == START_LAST) begin
              timer_q <= '0;
              if (enable) begin
                state_q     <= S_BAND;
                step_q      <= STEP_SETTLE;
                have_prev_q <= 1'b0;
              end else begin
                state_q <= S_IDLE;
                step_q  <= STEP_HALT;
              end
            end else begin
              timer_q <= timer_q + 1'b1;
            end
          end

          S_BAND: begin
            if (force_band) begin
              // A forced band: no search, and the coarse trim starts with a count.
              band_q       <= forced_band;
              state_q      <= S_COARSE;
              step_q       <= STEP_SETTLE;
              timer_q      <= '0;
              gain_q       <= GAIN_INIT;
              best_d_q     <= '0;
              tr_prev_q    <= 1'b0;
              half_q       <= 1'b0;
            end else if (judged) begin
              if (e_zero || (have_prev_q && (e_neg != prev_neg_q)) || at_end) begin
                // The search ends: on the sign change take the nearer of the last two bands;
                // at an end band take it if it is within W_BAND / 8.
                if (!e_zero && !(have_prev_q && (e_neg != prev_neg_q)) && (ae > BAND_MISS)) begin
                  // no fdiv edge in the end band's count: the ring or the dividers are dead
                  state_q <= S_FAIL;
                  step_q  <= STEP_HALT;
                  cause_q <= (last_n == '0) ? CAUSE_NO_COUNT : CAUSE_BAND;
                end else begin
                  if (search_back) band_q <= prev_band_q;
                  state_q      <= S_COARSE;
                  gain_q       <= GAIN_INIT;
              best_d_q     <= '0;
                  tr_prev_q    <= 1'b0;
                  half_q       <= 1'b0;
                  timer_q      <= SETTLE_SHORT_T;
                  if (ae_band <= CNT_BITS'(1)) begin
                    // The band's reading gives no train: the coarse trim starts with a count.
                    step_q  <= STEP_SETTLE;
                  end else begin
                    // The band's reading gives the first train.
                    tr_e_q    <= rd_e;
                    tr_ae_q   <= rd_ae;
                    delta_q   <= '0;
                    learn_q   <= 1'b0;
                    flip_q    <= 1'b0;
                    calc_virt_q <= 1'b1;
                    calc_i_q  <= '0;
                    step_q    <= STEP_CALC;
                  end
                end
              end else begin
                // One band further toward the target.
                have_prev_q <= 1'b1;
                prev_band_q <= band_q;
                prev_ae_q   <= ae;
                prev_neg_q  <= e_neg;
                band_q      <= band_step;
                step_q      <= STEP_SETTLE;
                timer_q     <= SETTLE_SHORT_T;
              end
            end
          end

          S_COARSE, S_FINE: begin
            if (judged) begin
              if (trim_counts != 8'hff) trim_counts <= trim_counts + 8'd1;
              half_q <= 1'b0;
              if (fine_done) begin
                // The fine trim ends here (loop_mode open: it converged, and goes on trimming
                // from a fresh reading, never handing over).
                if (loop_mode == MODE_OPEN) begin
                  converged_q <= 1'b1;
                  tr_prev_q   <= 1'b0;
                end
                if (rd_e == 8'sd0) begin
                  // Within 1 / W_FINE: the phase loop takes over at once.
                  if (loop_mode != MODE_OPEN) begin
                    state_q     <= S_HANDO;
                    step_q      <= STEP_COUNT;
                    cnt_start_q <= 1'b1;
                    ho_fails_q  <= '0;
                  end else begin
                    step_q  <= STEP_SETTLE;
                    timer_q <= SETTLE_SHORT_T;
                  end
                end else begin
                  // One pulse that corrects this reading (tup when too slow): at a one-pulse
                  // bracket's end the half pulse back to its middle, then a count; at the
                  // middle the quarter pulse that ends the trim.
                  pulse_up_q    <= rd_neg;
                  pulses_left_q <= PULSE_BITS'(1);
                  pulse_hi_q    <= 1'b1;
                  step_q        <= STEP_PULSE;
                  if (half_q) begin
                    pulse_half_q <= 1'b0;
                    pulse_qtr_q  <= 1'b1;
                    ho_next_q    <= (loop_mode != MODE_OPEN);
                  end else begin
                    pulse_half_q <= 1'b1;
                    pulse_qtr_q  <= 1'b0;
                    half_q       <= (HALF_COUNT != 0);
                    ho_next_q    <= (HALF_COUNT == 0) && (loop_mode != MODE_OPEN);
                  end
                end
              end else if (state_q == S_COARSE && rd_coarse_done && tr_prev_q && !tr_virt_q) begin
                // Within the coarse tolerance after a counted train: learn its gain first.
                delta_q   <= rd_delta;
                learn_q   <= 1'b1;
                flip_q    <= 1'b0;
                to_fine_q <= 1'b1;
                calc_i_q  <= '0;
                step_q    <= STEP_CALC;
              end else if (state_q == S_COARSE && rd_coarse_done) begin
                state_q   <= S_FINE;
                step_q    <= STEP_SETTLE;
                timer_q   <= SETTLE_SHORT_T;
                gain_q    <= gain_c2f;
                tr_prev_q <= 1'b0;
              end else begin
                // A train toward the target (tup when too slow, e < 0), its length from CALC.
                tr_e_q    <= rd_e;
                tr_ae_q   <= rd_ae;
                delta_q   <= rd_delta;
                learn_q   <= tr_prev_q && !tr_virt_q;
                flip_q    <= tr_prev_q && (rd_neg != tr_prev_e_q[7]);
                calc_virt_q <= 1'b0;
                calc_i_q  <= '0;
                step_q    <= STEP_CALC;
              end
            end
          end

          S_HANDO: begin
            if (judged) begin
              cnt_start_q <= 1'b1;
              step_q      <= STEP_COUNT;
              if (ae <= CNT_BITS'(LOCK_IN)) begin
                state_q <= S_LOCKED;
              end else if (ho_fails_q == HO_BITS'(HANDOVER_MAX - 1)) begin
                state_q     <= S_BAND;
                step_q      <= STEP_SETTLE;
                timer_q     <= '0;
                have_prev_q <= 1'b0;
                cnt_start_q <= 1'b0;
              end else begin
                ho_fails_q <= ho_fails_q + 1'b1;
              end
            end
          end

          S_LOCKED: begin
            if (judged) begin
              // a count with no fdiv edge is a loss in every loop_mode (the ring or the
              // dividers are dead: the phase loop holds nothing)
              if ((ae > CNT_BITS'(LOCK_OUT) && loop_mode != MODE_HOLD) || (last_n == '0)) begin
                if (losses != 8'hff) losses <= losses + 8'd1;
                state_q     <= S_BAND;
                step_q      <= STEP_SETTLE;
                timer_q     <= '0;
                have_prev_q <= 1'b0;
              end else begin
                cnt_start_q <= 1'b1;
                step_q      <= STEP_COUNT;
              end
            end
          end

          default: ;   // CAL_FAIL and IDLE wait for a restart
        endcase

        // ---- the training's time-out (above every transition of this cycle) ----
        // Every cycle of START, BAND, the trims and HANDOVER counts, across hand-over retries
        // and the searches after a loss of lock; LOCKED pauses the count, and a lock held for
        // LOCK_KEEP cycles without a break clears it (a trained slice: a later loss starts a
        // new training). loop_mode open stops it once the fine trim has converged.
        if (state_q == S_LOCKED) begin
          cause_q <= CAUSE_NONE;
          if (held_q == TRAIN_BITS'(LOCK_KEEP - 1)) train_q <= '0;
          else                                      held_q  <= held_q + 1'b1;
        end else begin
          held_q <= '0;
        end
        if (training) begin
          if (train_q == TRAIN_BITS'(TRAIN_CYCLES - 1)) begin
            state_q <= S_FAIL;
            step_q  <= STEP_HALT;
            cause_q <= CAUSE_TIMEOUT;
          end else begin
            train_q <= train_q + 1'b1;
          end
        end
      end
    end
  end

  // ---- outputs, registered ---------------------------------------------------------------------
  logic in_trim;
  logic tup_p, tdn_p, half_p;   // the pulse's rising-edge flops
  logic cut_n;                  // falling edge: ends a half pulse half-way
  logic qtr_req;                // toggles once a quarter pulse (to clk_word)
  logic qtr_up;                 // its direction, held from the request to the next one
  logic qtr_en;                 // the trims run (a quarter pulse may pass)
  logic ref_tog;                // toggles every clk_ref cycle (the watchdog's sign of life)
  assign in_trim = (state_q == S_COARSE) || (state_q == S_FINE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= CTRL_START_BAND_RESET[2:0];
      ring_en     <= 1'b0;
      div_rst_n   <= 1'b0;
      vctl_preset <= 1'b1;
      pd_en       <= 1'b0;
      lock        <= 1'b0;
      cal_fail    <= 1'b0;
      cal_cause   <= CAUSE_NONE;
      tup_p       <= 1'b0;
      tdn_p       <= 1'b0;
      half_p      <= 1'b0;
      qtr_req     <= 1'b0;
      qtr_up      <= 1'b0;
      qtr_en      <= 1'b0;
      ref_tog     <= 1'b0;
    end else begin
      band        <= band_q;
      ring_en     <= (state_q != S_RESET);
      div_rst_n   <= !((state_q == S_RESET) || (state_q == S_IDLE) ||
                       ((state_q == S_START) && (timer_q < DIV_RST_T)));
      vctl_preset <= !(in_trim || (state_q == S_HANDO) || (state_q == S_LOCKED));
      pd_en       <= (state_q == S_HANDO) || (state_q == S_LOCKED);
      lock        <= (state_q == S_LOCKED);
      cal_fail    <= (state_q == S_FAIL);
      cal_cause   <= cause_q;
      tup_p       <= in_trim && (step_q == STEP_PULSE) && pulse_hi_q && pulse_up_q && !pulse_qtr_q;
      tdn_p       <= in_trim && (step_q == STEP_PULSE) && pulse_hi_q && !pulse_up_q && !pulse_qtr_q;
      half_p      <= in_trim && (step_q == STEP_PULSE) && pulse_hi_q && pulse_half_q;
      if (in_trim && (step_q == STEP_PULSE) && pulse_hi_q && pulse_qtr_q) begin
        qtr_req <= !qtr_req;
        qtr_up  <= pulse_up_q;
      end
      qtr_en      <= in_trim;
      ref_tog     <= !ref_tog;
    end
  end

  // A pulse is tup_p (or tdn_p): one clk_ref cycle from a rising edge. cut_n takes half_p at
  // the falling edge in the pulse's middle and holds it to the next falling edge, so a half
  // pulse ends there: 3.2 ns. Each AND's two inputs change on opposite edges, never together,
  // so tup and tdn are glitch-free functions of flops (one gate after them, no input path).
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cut_n <= 1'b0;
    else        cut_n <= half_p;
  end

  // ---- clk_word: the quarter pulse and the watchdog ----------------------------------------------
  // The quarter pulse is half a clk_word period, 8 ring periods: 1.6 ns with the ring at
  // 5 GHz (the trim ends within a few pulses of it). qtr_req crosses in two flops (qs[1:0]);
  // qtr_r is high for the clk_word cycle after its change is seen, qtr_f follows it on the
  // falling edge, and qtr_r && !qtr_f is high from that rising edge to the next falling one.
  // From the request to the pulse's end: at most 4.5 clk_word periods (16.6 ns at 272 MHz, the
  // ring 13 % slow), inside SETTLE_SHORT's 25.6 ns, so the pulse is over before the count or
  // the hand-over that follows it.
  // The watchdog: ref_tog changes every clk_ref cycle; clk_word sees it through two flops.
  // After QUIET_MAX + 1 clk_word edges without a change clk_ref has stopped, and kill holds
  // tup and tdn low until it changes again. With clk_ref running the synchronised toggle never
  // stays for more than 5 edges (clk_word up to 620 MHz: 6.4 ns is 4 of its periods, plus one
  // for a metastable sample; below 156 MHz the samples alias but still change within 3 edges,
  // the ring's slowest band at 2.33 GHz giving 146 MHz). Limit: a pulse that clk_ref leaves
  // high ends at most QUIET_MAX + 4 clk_word periods after clk_ref's last edge (44 ns at
  // 272 MHz, the charge of about seven pulses; tb_seq's case refloss: 36 ns at 5 GHz), and only
  // while the ring and the dividers run: with clk_word stopped too, nothing ends it.
  logic [2:0] qs;
  logic       qtr_r, qtr_f, qtr;
  logic [1:0] rs;
  logic       rs_last;
  logic [$clog2(QUIET_MAX + 1)-1:0] quiet;
  logic       kill;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      qs      <= '0;
      qtr_r   <= 1'b0;
      rs      <= '0;
      rs_last <= 1'b0;
      quiet   <= '0;
      kill    <= 1'b0;
    end else begin
      qs      <= {qs[1:0], qtr_req};
      qtr_r   <= qs[2] ^ qs[1];
      rs      <= {rs[0], ref_tog};
      rs_last <= rs[1];
      if (rs[1] != rs_last) begin
        quiet <= '0;
        kill  <= 1'b0;
      end else if (quiet == ($clog2(QUIET_MAX + 1))'(QUIET_MAX)) begin
        kill  <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

  always_ff @(negedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) qtr_f <= 1'b0;
    else             qtr_f <= qtr_r;
  end

  // qtr_up and qtr_en change only on clk_ref edges away from the quarter pulse (the request
  // sets qtr_up two clk_word edges before it); kill changes once each way (it cuts a pulse, and
  // when clk_ref returns it lets the next pulse through, the one under way then possibly cut
  // short): every term is glitch-free.
  assign qtr = qtr_r && !qtr_f && qtr_en;
  assign tup = ((tup_p && !cut_n) || (qtr && qtr_up)) && !kill;
  assign tdn = ((tdn_p && !cut_n) || (qtr && !qtr_up)) && !kill;

  assign state = state_q;

endmodule
