// tb_seq: directed test of the sequencer (harx_seq with harx_freq_count and the reset
// synchronisers of harx_ctrl), against a behavioural ring that exists only in this bench.
//
// The ring stand-in: fdiv = f_ring / 32 with f_ring = f_band[band] x (1 + step x vsteps) x
// disturb (step 640 ppm unless a case says otherwise); vsteps (standing for vctl) goes up by a
// tup pulse's length / 6.4 ns and down by a tdn pulse's (a half pulse moves half a step, a
// quarter a quarter; no switch charge here: tb_sweep has it), within
// [vmin, vmax], and returns to 0 while vctl_preset is high. fdiv is held low
// while ring_en or div_rst_n is low or the ring is dead; clk_word (ring / 16) with it. The phase loop stand-in: while pd_en is
// high, a ring within 0.3 % of 5 GHz when pd_en rose is pulled to 5 GHz + 100 ppm.
// The default band table is the ring's at tt (3.30 to 7.97 GHz, a ratio of 1.134 a band), on
// which band 3 (4.81 GHz, -3.8 %) is the nearest to 5 GHz.
// Cases (each from a reset or a restart, each limited by a count of clk_ref cycles):
//   count   harx_freq_count alone: fdiv at 2x, 1x, 0.5x clk_ref and stopped, window 128: N
//           within one edge of 256, 128, 64, and 0 with the count still ending.
//   low     start band 0: search up to band 3, trim, hand over within 977 ppm, lock.
//   high    start band 7: search down to band 3, the same.
//   loss    locked for LOCK_KEEP (6250 cycles, which clears the training's time), the ring
//           moved by +5 %: lock drops, a loss is counted, lock again; with loop_mode hold the
//           same disturbance keeps lock.
//   slow    every band 20 % slow: CAL_FAIL at band 7 (the end band misses by more than 1/8),
//           cal_cause BAND.
//   fast    every band 40 % fast: CAL_FAIL at band 0, cal_cause BAND, kept by a restart and
//           cleared by the lock after it.
//   dead    no fdiv edge: CAL_FAIL, the counts still end, cal_cause NO_COUNT.
//   trim    band 7 8 % slow, vctl limited to +3 %: the search takes band 7 (within 1/8), the
//           trim cannot reach: CAL_FAIL at the training's time-out, 6250 cycles from START,
//           cal_cause TIMEOUT.
//   open    loop_mode open: converges in TRIM_FINE, never hands over, no CAL_FAIL after 56
//           trim counts (far past the time-out's 40 us).
//   bracket 1200 ppm a pulse, bands tt x 1.04: the fine trim ends on a one-pulse bracket with
//           one half pulse (3.2 ns) back; hand-over within 600 ppm.
//   quarter 1500 ppm a pulse, bands tt x 1.00 to 1.10: hand-overs within 1000 ppm; a quarter
//           pulse ends some with HALF_COUNT 1, none comes with HALF_COUNT 0.
//   drag    a phase loop that pulls the ring to +5 % whenever pd_en is high: hand-overs fail
//           and the search runs again until the time-out, CAL_FAIL 6250 cycles from START,
//           held 10,000 cycles, cal_cause TIMEOUT.
//   rewrite the same, and CTRL rewritten every 3000 cycles: CAL_FAIL still 6250 cycles after
//           the first write; cal_cause TIMEOUT kept across the next write.
//   virt    band 4 at -6 %, band 5 at +9 %: the band's reading gives the first coarse train,
//           and the coarse count after it learns no gain from that reading (a bound).
//   refloss clk_ref stopped 1 ns into a whole trim pulse: tup and tdn low within QUIET_MAX + 4
//           clk_word periods of clk_ref's last edge (the watchdog); clk_ref back, it locks.
//   holddead loop_mode hold, locked, the ring dies: lock drops at the next count (within two
//           counts of W_LOCK), the search ends in CAL_FAIL with cal_cause NO_COUNT.
//   idle    enable 0: IDLE with ring_en 1 and div_rst_n 0; a restart with enable 1 locks.
//   forced  CTRL.force_band with band 4 (+9 %): no search, the trim (tdn first) locks there.
// Throughout: tup and tdn never high together nor two cycles in a row, each pulse 6.4 or 3.2 ns
// long or a quarter (half a clk_word period); in BAND and CAL_FAIL vctl_preset is 1 and pd_en 0; in the trims vctl_preset is 0.
// Time precision 1 fs: fdiv's half period (about 3.2 ns) is then exact to 0.3 ppm (at 1 ps the
// rounding moved the bench ring by up to 300 ppm from the frequency it reports).
// Prints one line `failures = N` (N the failed checks); exits non-zero (through $fatal) if N > 0.
`timescale 1ns / 1fs

module tb_seq;
  import harx_regs_pkg::*;

  // ---- clk_ref ---------------------------------------------------------------------------------
  logic clk_ref = 1'b0;
  bit   ref_stop = 1'b0;     // case refloss: clk_ref stops where it is
  always #3.2 if (!ref_stop) clk_ref = ~clk_ref;
  longint unsigned cycle = 0;
  always @(posedge clk_ref) cycle++;

  // ---- the design ------------------------------------------------------------------------------
  logic       rst_n = 1'b1;
  logic       restart = 1'b0;
  logic       enable = 1'b1;
  logic [2:0] start_band = 3'd3;
  logic       force_band = 1'b0;
  logic [2:0] forced_band = 3'd0;
  logic [1:0] loop_mode = 2'd0;

  logic        fdiv = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_ref_n, rst_fdiv_n, rst_word_n;
  logic [1:0]  cal_cause;
  logic        cnt_start, cnt_done, cnt_busy;
  logic [10:0] cnt_window;
  logic [15:0] cnt_value;
  logic [2:0]  band;
  logic        pd_en, tup, tdn, ring_en, vctl_preset, div_rst_n, lock, cal_fail;
  logic [3:0]  state;
  logic [15:0] last_n, last_w, trim_pulses;
  logic [7:0]  trim_counts, losses;

  // The counter can be driven by the bench directly (case count) or by the sequencer.
  logic        tb_cnt = 1'b0;
  logic        tb_start = 1'b0;
  logic [10:0] tb_window = 11'd0;

  harx_reset_sync u_rst_ref  (.clk(clk_ref), .rst_n_in(rst_n), .rst_n_out(rst_ref_n));
  harx_reset_sync u_rst_fdiv (.clk(fdiv),    .rst_n_in(rst_n), .rst_n_out(rst_fdiv_n));
  harx_reset_sync u_rst_word (.clk(clk_word), .rst_n_in(rst_n), .rst_n_out(rst_word_n));

  harx_freq_count u_count (
    .fdiv(fdiv), .rst_fdiv_n(rst_fdiv_n), .clk(clk_ref), .rst_n(rst_ref_n),
    .start(tb_cnt ? tb_start : cnt_start), .window(tb_cnt ? tb_window : cnt_window),
    .busy(cnt_busy), .done(cnt_done), .count(cnt_value)
  );

  // run.sh builds the bench twice: with harx_seq's own HALF_COUNT (0) and with 1 (the further
  // halving: a count at the bracket's half point, then a quarter pulse)
`ifndef TB_HALF_COUNT
`define TB_HALF_COUNT 0
`endif
  harx_seq #(.HALF_COUNT(`TB_HALF_COUNT)) u_seq (
    .clk(clk_ref), .rst_n(rst_ref_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
    .restart(restart), .enable(enable),
    .start_band(start_band), .force_band(force_band), .forced_band(forced_band),
    .loop_mode(loop_mode), .cnt_start(cnt_start), .cnt_window(cnt_window),
    .cnt_done(tb_cnt ? 1'b0 : cnt_done), .cnt_value(cnt_value),
    .band(band), .pd_en(pd_en), .tup(tup), .tdn(tdn), .ring_en(ring_en),
    .vctl_preset(vctl_preset), .div_rst_n(div_rst_n), .lock(lock), .cal_fail(cal_fail),
    .cal_cause(cal_cause), .state(state), .last_n(last_n), .last_w(last_w), .trim_pulses(trim_pulses),
    .trim_counts(trim_counts), .losses(losses)
  );

  // ---- the behavioural ring --------------------------------------------------------------------
  real f_band [8];
  real disturb = 1.0;
  real step_ppm = 640.0;    // the ring's change for one whole trim pulse
  real drag = 1.0;          // the phase loop stand-in's pull (1: to the data's rate)
  real vsteps = 0.0;       // vctl in whole pulses: a pulse adds its length / 6.4 ns
  real vmin = -200.0;
  real vmax = 200.0;
  realtime t_up = 0.0, t_dn = 0.0;
  bit  dead = 1'b0;
  bit  pd_pulled = 1'b0;
  real f_forced = 0.0;      // case count: a fixed fdiv frequency (GHz) when > 0

  function automatic real f_open();
    return f_band[band] * (1.0 + step_ppm * 1.0e-6 * vsteps) * disturb;
  endfunction

  function automatic real f_ring();
    if (pd_en && pd_pulled) return 5.0 * (1.0 + 100.0e-6) * drag;
    return f_open();
  endfunction

  real ho_error_ppm = 0.0;  // the open ring's error when pd_en rose
  int  ho_seen = 0;
  logic pd_en_q = 1'b0;
  // The trim charge goes with the pulse's length: a half pulse (3.2 ns) moves half a step.
  // Every pulse must be one clk_ref cycle (6.4 ns) or half of one (3.2 ns).
  // A quarter pulse is half a clk_word period (8 ring periods, 1.6 ns at 5 GHz).
  int bad_widths = 0;
  int half_pulses = 0;
  int qtr_pulses = 0;
  bit odd_ok = 1'b0;        // case refloss: a stretched or cut pulse is expected (counted)
  task automatic pulse_end(input realtime w, input real dir);
    real wq;
    wq = 8.0 / f_ring();
    if (!((w > 6.399 && w < 6.401) || (w > 3.199 && w < 3.201) ||
          (w > wq - 0.002 && w < wq + 0.002))) begin
      bad_widths++;
      $display("%s: a trim pulse of %0.3f ns at cycle %0d (state %0d)", odd_ok ? "expected" : "FAIL", w, cycle, state);
    end
    if (w < 4.0 && w > 2.5) half_pulses++;
    if (w <= 2.5) qtr_pulses++;
    if (vctl_preset !== 1'b1) begin
      vsteps = vsteps + dir * w / 6.4;
      if (vsteps > vmax) vsteps = vmax;
      if (vsteps < vmin) vsteps = vmin;
    end
  endtask
  // A pulse is timed from its rising edge (an x-to-0 change at time 0 is none).
  bit up_on = 1'b0, dn_on = 1'b0;
  always @(posedge tup) if (tup === 1'b1) begin t_up = $realtime; up_on = 1'b1; end
  always @(negedge tup) if (up_on) begin pulse_end($realtime - t_up, 1.0); up_on = 1'b0; end
  always @(posedge tdn) if (tdn === 1'b1) begin t_dn = $realtime; dn_on = 1'b1; end
  always @(negedge tdn) if (dn_on) begin pulse_end($realtime - t_dn, -1.0); dn_on = 1'b0; end

  always @(posedge clk_ref) begin
    if (vctl_preset) vsteps = 0.0;
    if (pd_en && !pd_en_q) begin
      ho_error_ppm = (f_open() / 5.0 - 1.0) * 1.0e6;
      ho_seen++;
      pd_pulled = (ho_error_ppm < 3000.0) && (ho_error_ppm > -3000.0);
    end
    if (!pd_en) pd_pulled = 1'b0;
    pd_en_q <= pd_en;
  end

  // clk_word toggles every 8 ring periods and fdiv on each of its falling edges; with the
  // ring held, in reset or dead both stop (and the loop waits on clk_ref, or on 6.4 ns while
  // clk_ref is stopped: never a zero or unknown delay).
  always begin
    if (f_forced > 0.0) begin
      #(0.5 / f_forced) fdiv = ~fdiv;
    end else if (ring_en !== 1'b1 || div_rst_n !== 1'b1 || dead || !(f_ring() > 0.1)) begin
      fdiv = 1'b0;
      clk_word = 1'b0;
      if (ref_stop) #6.4; else @(posedge clk_ref);
    end else begin
      #(8.0 / f_ring()) clk_word = ~clk_word;
      if (!clk_word) fdiv = ~fdiv;
    end
  end

  // The coarse trim learns no gain from the band's reading (a lower bound, not a count): the
  // CALC after the first coarse count (trim_counts 1, the only train before it the band's)
  // must not take a learned gain (CALC's step DIV_BITS + 1 = 11 sets the gain).
  int virt_learns = 0;
  always @(posedge clk_ref)
    if (u_seq.state_q == ST_TRIM_COARSE[3:0] && u_seq.step_q == 3'd2 && u_seq.calc_i_q == 4'd11 &&
        u_seq.learn_q && trim_counts == 8'd1) virt_learns++;

  // ---- checks ----------------------------------------------------------------------------------
  int failures = 0;
  string case_name = "none";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (cycle %0d, state %0d, band %0d, last N %0d of W %0d)",
               case_name, what, cycle, state, band, last_n, last_w);
    end
  endtask

  // Rules that hold in every case, every cycle. The outputs are registered from the state, so
  // they are judged against the state of the cycle before.
  logic       tup_q = 1'b0, tdn_q = 1'b0;
  logic [3:0] state_prev = 4'd0;
  int rule_fails = 0;
  always @(negedge clk_ref) begin
    if (rst_ref_n) begin
      if (tup && tdn) rule_fails++;
      if ((tup && tup_q) || (tdn && tdn_q)) rule_fails++;
      if (state_prev == ST_BAND[3:0] && (!vctl_preset || pd_en || lock || cal_fail)) rule_fails++;
      if (state_prev == ST_CAL_FAIL[3:0] && (!cal_fail || !vctl_preset || pd_en || lock)) rule_fails++;
      if ((state_prev == ST_TRIM_COARSE[3:0] || state_prev == ST_TRIM_FINE[3:0]) && (vctl_preset || pd_en || lock))
        rule_fails++;
      if (state_prev != ST_TRIM_COARSE[3:0] && state_prev != ST_TRIM_FINE[3:0] && (tup || tdn)) rule_fails++;
    end
    tup_q <= tup;
    tdn_q <= tdn;
    state_prev <= state;
  end

  // Time to lock, from the reset's release.
  longint unsigned t_release = 0;
  longint unsigned t_lock = 0;
  always @(posedge lock) t_lock = cycle;

  // Trim directions: the first trim pulse after the search.
  int first_dir = 0;   // +1 tup, -1 tdn, 0 none yet
  always @(posedge clk_ref) if (first_dir == 0) begin
    if (tup) first_dir = 1;
    else if (tdn) first_dir = -1;
  end

  task automatic tt_bands();
    for (int b = 0; b < 8; b++) f_band[b] = 3.30 * ((7.97 / 3.30) ** (b / 7.0));
  endtask

  task automatic do_reset(input logic [2:0] sb);
    rst_n = 1'b0;
    start_band = sb;
    vsteps = 0.0;
    repeat (4) @(negedge clk_ref);
    #1.3 rst_n = 1'b1;
    t_release = cycle;
    t_lock = 0;
    first_dir = 0;
    ho_seen = 0;
  endtask

  task automatic do_restart(input logic [2:0] sb);
    @(negedge clk_ref);
    start_band = sb;
    restart = 1'b1;
    @(negedge clk_ref);
    restart = 1'b0;
    t_release = cycle;
    t_lock = 0;
    first_dir = 0;
    ho_seen = 0;
  endtask

  // Wait until the state is st, at most max_cycles; returns 1 if reached, one cycle after the
  // state changed, when the registered outputs follow it.
  task automatic wait_state(input int st, input int max_cycles, output bit reached);
    reached = 1'b0;
    for (int c = 0; c < max_cycles; c++) begin
      @(negedge clk_ref);
      if (state == st[3:0]) begin
        reached = 1'b1;
        break;
      end
    end
    if (reached) @(negedge clk_ref);
  endtask

  task automatic hold_state(input int st, input int n_cycles, output bit held);
    held = 1'b1;
    for (int c = 0; c < n_cycles; c++) begin
      @(negedge clk_ref);
      if (state != st[3:0]) held = 1'b0;
    end
  endtask

  // One frequency count of the bench's own: fdiv at f GHz (0: stopped), window w.
  task automatic bench_count(input real f, input int w, output int n, output bit ended);
    f_forced = f;
    dead = (f == 0.0);
    repeat (5) @(negedge clk_ref);
    tb_window = 11'(w);
    tb_start = 1'b1;
    @(negedge clk_ref);
    tb_start = 1'b0;
    ended = 1'b0;
    for (int c = 0; c < w + 8; c++) begin
      @(negedge clk_ref);
      if (cnt_done) begin
        ended = 1'b1;
        break;
      end
    end
    n = cnt_value;
  endtask

  // ---- the cases -------------------------------------------------------------------------------
  initial begin
    bit ok;
    int n;
    bit ended;
    int lock_cycles;

    tt_bands();

    // ---- count: the frequency counter alone ----
    case_name = "count";
    tb_cnt = 1'b1;
    enable = 1'b0;
    do_reset(3'd3);
    bench_count(0.3125, 128, n, ended);
    check(ended && n >= 255 && n <= 257, $sformatf("fdiv at 2x: N = %0d, want 256 +- 1", n));
    bench_count(0.15625 * 1.001, 128, n, ended);
    check(ended && n >= 127 && n <= 129, $sformatf("fdiv at 1x: N = %0d, want 128 +- 1", n));
    bench_count(0.078125, 128, n, ended);
    check(ended && n >= 63 && n <= 65, $sformatf("fdiv at 0.5x: N = %0d, want 64 +- 1", n));
    bench_count(0.0, 128, n, ended);
    check(ended && n == 0, $sformatf("fdiv stopped: ended %0d, N = %0d, want 0", ended, n));
    f_forced = 0.0;
    dead = 1'b0;
    tb_cnt = 1'b0;
    enable = 1'b1;

    // ---- low: start band 0 ----
    case_name = "low";
    do_reset(3'd0);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock");
    check(band == 3'd3, $sformatf("band %0d, want 3", band));
    check(ho_seen == 1, $sformatf("%0d hand-overs, want 1", ho_seen));
    check(ho_error_ppm < 977.0 && ho_error_ppm > -977.0,
          $sformatf("hand-over error %0.0f ppm, want within 977", ho_error_ppm));
    check(first_dir == 1, "the first trim pulse is not tup (band 3 is slow)");
    lock_cycles = int'(t_lock - t_release);
    check(lock_cycles < 6250, $sformatf("lock after %0d cycles, want under 6250 (40 us)", lock_cycles));
    check(lock && pd_en && !vctl_preset && !cal_fail && ring_en && div_rst_n, "outputs in LOCKED");
    check(trim_pulses > 0 && trim_counts > 0 && losses == 0, "TRIM statistics");
    $display("low: band %0d, hand-over error %0.0f ppm, lock after %0d cycles, %0d pulses, %0d trim counts",
             band, ho_error_ppm, lock_cycles, trim_pulses, trim_counts);
    hold_state(ST_LOCKED, 3000, ok);
    check(ok, "lock not held");

    // ---- high: start band 7 ----
    case_name = "high";
    do_reset(3'd7);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock");
    check(band == 3'd3, $sformatf("band %0d, want 3", band));
    check(ho_error_ppm < 977.0 && ho_error_ppm > -977.0,
          $sformatf("hand-over error %0.0f ppm, want within 977", ho_error_ppm));
    lock_cycles = int'(t_lock - t_release);
    check(lock_cycles < 6250, $sformatf("lock after %0d cycles, want under 6250 (40 us)", lock_cycles));
    $display("high: band %0d, hand-over error %0.0f ppm, lock after %0d cycles, %0d pulses, %0d trim counts",
             band, ho_error_ppm, lock_cycles, trim_pulses, trim_counts);

    // ---- loss: the locked ring moved by +5 % ----
    case_name = "loss";
    hold_state(ST_LOCKED, 6300, ok);   // LOCK_KEEP: the training's time is cleared
    check(ok, "lock not held for LOCK_KEEP");
    pd_pulled = 1'b0;          // the phase loop lets go
    disturb = 1.05;
    wait_state(ST_BAND, 2000, ok);
    check(ok, "no fall back to BAND");
    check(!lock && !pd_en && losses == 8'd1, $sformatf("after the loss: lock %0d pd_en %0d losses %0d", lock, pd_en, losses));
    disturb = 1.0;
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock again");
    check(losses == 8'd1, $sformatf("losses %0d, want 1", losses));
    // hold: the same disturbance keeps lock
    loop_mode = LOOP_MODE_HOLD[1:0];
    do_restart(3'd3);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "hold: no lock");
    pd_pulled = 1'b0;
    disturb = 1.05;
    hold_state(ST_LOCKED, 3000, ok);
    check(ok && losses == 8'd0, "hold: lock not kept under the disturbance");
    disturb = 1.0;
    loop_mode = LOOP_MODE_AUTO[1:0];

    // ---- slow: every band 20 % slow ----
    case_name = "slow";
    for (int b = 0; b < 8; b++) f_band[b] = 0.8 * 5.0 * (1.0 - 0.1 * (7 - b));
    do_reset(3'd3);
    wait_state(ST_CAL_FAIL, 5000, ok);
    check(ok && cal_fail && band == 3'd7, $sformatf("no CAL_FAIL at band 7 (band %0d)", band));
    check(cal_cause == CAL_CAUSE_BAND[1:0], $sformatf("slow: cal_cause %0d, want BAND", cal_cause));
    check(trim_counts == 8'd0, "trim counts in a failed search");
    hold_state(ST_CAL_FAIL, 2000, ok);
    check(ok && cal_fail && vctl_preset && !pd_en, "CAL_FAIL not held");

    // ---- fast: every band 40 % fast; then a restart with the tt bands locks ----
    case_name = "fast";
    for (int b = 0; b < 8; b++) f_band[b] = 1.4 * 5.0 * (1.0 + 0.1 * b);
    do_restart(3'd5);
    wait_state(ST_CAL_FAIL, 5000, ok);
    check(ok && cal_fail && band == 3'd0, $sformatf("no CAL_FAIL at band 0 (band %0d)", band));
    check(cal_cause == CAL_CAUSE_BAND[1:0], $sformatf("fast: cal_cause %0d, want BAND", cal_cause));
    tt_bands();
    do_restart(3'd3);
    @(negedge clk_ref);
    check(state == ST_START[3:0] && !cal_fail, "a restart does not leave CAL_FAIL");
    repeat (2) @(negedge clk_ref);
    check(cal_cause == CAL_CAUSE_BAND[1:0], "fast: a restart cleared cal_cause before a lock");
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock after the restart");
    repeat (2) @(negedge clk_ref);
    check(cal_cause == CAL_CAUSE_NONE[1:0], $sformatf("fast: cal_cause %0d after the lock, want NONE", cal_cause));

    // ---- dead: no fdiv edge ----
    case_name = "dead";
    dead = 1'b1;
    do_reset(3'd3);
    wait_state(ST_CAL_FAIL, 5000, ok);
    check(ok && band == 3'd7 && last_n == 16'd0, $sformatf("dead ring: no CAL_FAIL at band 7 with N = 0 (band %0d, N %0d)", band, last_n));
    check(cal_cause == CAL_CAUSE_NO_COUNT[1:0], $sformatf("dead: cal_cause %0d, want NO_COUNT", cal_cause));
    dead = 1'b0;

    // ---- trim: band 7 8 % slow, vctl limited to +3 % ----
    case_name = "trim";
    for (int b = 0; b < 8; b++) f_band[b] = 0.92 * 5.0 * (1.0 - 0.12 * (7 - b));
    vmax = 47.0;
    do_reset(3'd6);
    wait_state(ST_CAL_FAIL, 40000, ok);
    check(ok && band == 3'd7, $sformatf("no CAL_FAIL in the trim (band %0d)", band));
    // The time-out: TRAIN_CYCLES from START (two cycles of reset synchroniser, one of RESET).
    check(int'(cycle - t_release) >= 6250 && int'(cycle - t_release) <= 6256,
          $sformatf("CAL_FAIL %0d cycles after the release, want the time-out's 6250 + 3", cycle - t_release));
    check(cal_cause == CAL_CAUSE_TIMEOUT[1:0], $sformatf("trim: cal_cause %0d, want TIMEOUT", cal_cause));
    vmax = 200.0;
    tt_bands();

    // ---- open: converges in TRIM_FINE, never hands over ----
    case_name = "open";
    loop_mode = LOOP_MODE_OPEN[1:0];
    do_reset(3'd3);
    wait_state(ST_TRIM_FINE, 20000, ok);
    check(ok, "no TRIM_FINE");
    for (int c = 0; c < 80000 && trim_counts < 8'd56; c++) @(negedge clk_ref);
    check(state == ST_TRIM_FINE[3:0] && ho_seen == 0 && !cal_fail,
          $sformatf("open: state %0d after %0d trim counts, %0d hand-overs", state, trim_counts, ho_seen));
    check((f_open() / 5.0 - 1.0) * 1.0e6 < 977.0 && (f_open() / 5.0 - 1.0) * 1.0e6 > -977.0,
          $sformatf("open: ring error %0.0f ppm", (f_open() / 5.0 - 1.0) * 1.0e6));
    loop_mode = LOOP_MODE_AUTO[1:0];

    // ---- bracket: 1200 ppm a pulse, bands tt x 1.04: the fine trim ends on a one-pulse
    //      bracket with half a pulse back (the sweep's own case) ----
    case_name = "bracket";
    step_ppm = 1200.0;
    for (int b = 0; b < 8; b++) f_band[b] = 1.04 * 3.30 * ((7.97 / 3.30) ** (b / 7.0));
    do_reset(3'd3);
    n = half_pulses;
    lock_cycles = qtr_pulses;
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock");
    check(half_pulses == n + 1, $sformatf("%0d half pulses, want 1", half_pulses - n));
    check(qtr_pulses <= lock_cycles + ((u_seq.HALF_COUNT != 0) ? 1 : 0),
          $sformatf("%0d quarter pulses, want at most %0d", qtr_pulses - lock_cycles, (u_seq.HALF_COUNT != 0) ? 1 : 0));
    check(ho_error_ppm < 600.0 && ho_error_ppm > -600.0,
          $sformatf("hand-over error %0.0f ppm, want within half a step, 600", ho_error_ppm));
    $display("bracket: band %0d, hand-over error %0.0f ppm, %0d pulses", band, ho_error_ppm, trim_pulses);
    step_ppm = 640.0;
    tt_bands();

    // ---- quarter: 1500 ppm a pulse, the tt bands times 1.00 to 1.10: with HALF_COUNT 1 some
    //      bracket's half-point count is nonzero and a quarter pulse (checked for its length
    //      above) ends the trim, within 1000 ppm; with HALF_COUNT 0 no quarter pulse comes ----
    case_name = "quarter";
    step_ppm = 1500.0;
    n = qtr_pulses;
    for (int k = 0; k <= 10 && qtr_pulses == n; k++) begin
      for (int b = 0; b < 8; b++) f_band[b] = (1.0 + 0.01 * k) * 3.30 * ((7.97 / 3.30) ** (b / 7.0));
      do_reset(3'd3);
      wait_state(ST_LOCKED, 20000, ok);
      check(ok, $sformatf("quarter: no lock at scale %0d", 100 + k));
      check(ho_error_ppm < 1000.0 && ho_error_ppm > -1000.0,
            $sformatf("quarter: hand-over error %0.0f ppm, want within 1000", ho_error_ppm));
    end
    if (u_seq.HALF_COUNT != 0)
      check(qtr_pulses > n, "quarter: no quarter pulse at any scale");
    else
      check(qtr_pulses == n, "quarter: a quarter pulse with HALF_COUNT 0");
    $display("quarter: %0d quarter pulse(s), the last hand-over error %0.0f ppm", qtr_pulses - n, ho_error_ppm);
    step_ppm = 640.0;
    tt_bands();

    // ---- drag: a phase loop that always pulls the ring to +5 %: hand-overs and searches
    //      repeat until the training's time-out, CAL_FAIL, which stays ----
    case_name = "drag";
    drag = 1.05;
    do_reset(3'd3);
    wait_state(ST_CAL_FAIL, 20000, ok);
    check(ok && cal_fail, "no CAL_FAIL");
    check(int'(cycle - t_release) >= 6250 && int'(cycle - t_release) <= 6256,
          $sformatf("CAL_FAIL after %0d cycles", cycle - t_release));
    check(ho_seen >= 1, "never handed over");
    check(cal_cause == CAL_CAUSE_TIMEOUT[1:0], $sformatf("drag: cal_cause %0d, want TIMEOUT", cal_cause));
    $display("drag: CAL_FAIL %0d cycles after the release, %0d hand-overs", cycle - t_release, ho_seen);
    hold_state(ST_CAL_FAIL, 10000, ok);
    check(ok && cal_fail && !pd_en && vctl_preset, "CAL_FAIL not held");

    // ---- rewrite: the same drag, and a host that rewrites CTRL every 3,000 cycles (19 us):
    //      the restarts inside the training keep its time-out, so CAL_FAIL still comes 6250
    //      cycles after the first restart, and cal_cause stays TIMEOUT across the next one ----
    case_name = "rewrite";
    do_restart(3'd3);          // from CAL_FAIL: a new budget
    begin
      longint unsigned t_first;
      int writes;
      t_first = t_release;
      writes = 0;
      ok = 1'b0;
      for (int c = 0; c < 20000 && !ok; c++) begin
        @(negedge clk_ref);
        if (state == ST_CAL_FAIL[3:0]) ok = 1'b1;
        else if (int'(cycle - t_release) >= 3000) begin
          do_restart(3'd3);
          writes++;
        end
      end
      @(negedge clk_ref);
      check(ok && cal_fail, "rewrite: no CAL_FAIL with CTRL rewritten every 3000 cycles");
      check(int'(cycle - t_first) >= 6250 && int'(cycle - t_first) <= 6260,
            $sformatf("rewrite: CAL_FAIL %0d cycles after the first write, want 6250 + 3", cycle - t_first));
      check(cal_cause == CAL_CAUSE_TIMEOUT[1:0], $sformatf("rewrite: cal_cause %0d, want TIMEOUT", cal_cause));
      $display("rewrite: CAL_FAIL %0d cycles after the first of %0d writes", cycle - t_first, writes + 1);
      do_restart(3'd3);
      repeat (100) @(negedge clk_ref);
      check(!cal_fail && cal_cause == CAL_CAUSE_TIMEOUT[1:0],
            $sformatf("rewrite: after the next write cal_fail %0d, cal_cause %0d (want 0, TIMEOUT)", cal_fail, cal_cause));
    end
    drag = 1.0;


    // ---- virt: the band's reading gives the first coarse train (band 4 at -6 %, band 5 at
    //      +9 %): the coarse count after it learns no gain from that reading ----
    case_name = "virt";
    for (int b = 0; b < 8; b++) f_band[b] = 5.0 * ((b < 5) ? (0.94 - 0.06 * (4 - b)) : (1.09 + 0.1 * (b - 5)));
    n = virt_learns;
    do_reset(3'd0);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok && band == 3'd4, $sformatf("virt: no lock at band 4 (band %0d)", band));
    check(virt_learns == n, "virt: the first coarse count learned its gain from the band's reading");
    $display("virt: band %0d, hand-over error %0.0f ppm, lock after %0d cycles", band, ho_error_ppm, int'(t_lock - t_release));
    tt_bands();

    // ---- refloss: clk_ref stops 1 ns into a whole trim pulse: the watchdog on clk_word ends
    //      the pulse within QUIET_MAX + 3 clk_word periods; clk_ref back, the training locks ----
    case_name = "refloss";
    do_reset(3'd3);
    wait_state(ST_TRIM_COARSE, 5000, ok);
    check(ok, "refloss: no TRIM_COARSE");
    begin
      realtime t_stop, t_end, allow;
      int bad0;
      bad0 = bad_widths;
      odd_ok = 1'b1;
      ok = 1'b0;
      for (int c = 0; c < 5000 && !ok; c++) begin
        @(posedge clk_ref);
        #0.5;
        if ((tup === 1'b1 || tdn === 1'b1) && u_seq.pulse_half_q == 1'b0 && u_seq.pulse_qtr_q == 1'b0) ok = 1'b1;
      end
      check(ok, "refloss: no whole trim pulse");
      #0.5 ref_stop = 1'b1;
      t_stop = $realtime - 1.0;   // clk_ref's last edge
      allow = (u_seq.QUIET_MAX + 4) * 16.0 / f_ring();
      t_end = 0.0;
      for (int k = 0; k < 400 && t_end == 0.0; k++) begin
        #0.1;
        if (tup !== 1'b1 && tdn !== 1'b1) t_end = $realtime;
      end
      check(t_end > 0.0 && t_end - t_stop <= allow,
            $sformatf("refloss: the pulse ended %0.1f ns after clk_ref stopped, want within %0.1f", t_end - t_stop, allow));
      #200;
      check(tup === 1'b0 && tdn === 1'b0, "refloss: a trim pulse came back with clk_ref stopped");
      $display("refloss: the pulse ended %0.1f ns after clk_ref's last edge (limit %0.1f)", t_end - t_stop, allow);
      ref_stop = 1'b0;
      wait_state(ST_LOCKED, 20000, ok);
      check(ok, "refloss: no lock after clk_ref came back");
      // the stretched pulse is of the wrong length, and the one under way when the watchdog
      // lets go again may be cut short
      check(bad_widths >= bad0 + 1 && bad_widths <= bad0 + 2,
            $sformatf("refloss: %0d pulses of a wrong length, want the 1 stretched and at most 1 cut", bad_widths - bad0));
      bad_widths = bad0;
      odd_ok = 1'b0;
    end

    // ---- holddead: loop_mode hold, locked, then the ring dies: lock falls at the next count
    //      and the search ends in CAL_FAIL with cal_cause NO_COUNT ----
    case_name = "holddead";
    loop_mode = LOOP_MODE_HOLD[1:0];
    do_restart(3'd3);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "holddead: no lock");
    dead = 1'b1;
    begin
      int c;
      for (c = 0; c < 1000 && lock === 1'b1; c++) @(negedge clk_ref);
      check(lock === 1'b0 && c <= 2 * 256 + 16, $sformatf("holddead: lock still %0d %0d cycles after the ring died", lock, c));
    end
    wait_state(ST_CAL_FAIL, 5000, ok);
    check(ok && cal_cause == CAL_CAUSE_NO_COUNT[1:0], $sformatf("holddead: no CAL_FAIL with NO_COUNT (cause %0d)", cal_cause));
    dead = 1'b0;
    loop_mode = LOOP_MODE_AUTO[1:0];

    // ---- idle: enable 0 ----
    case_name = "idle";
    enable = 1'b0;
    do_restart(3'd3);
    wait_state(ST_IDLE, 100, ok);
    repeat (2) @(negedge clk_ref);
    check(ok && ring_en && !div_rst_n && vctl_preset && !pd_en, "IDLE outputs");
    enable = 1'b1;
    do_restart(3'd3);
    wait_state(ST_LOCKED, 20000, ok);
    check(ok, "no lock from IDLE after a restart");

    // ---- forced: CTRL.force_band takes band 4 (+9 %) without a search ----
    case_name = "forced";
    force_band = 1'b1;
    forced_band = 3'd4;
    do_restart(3'd0);
    wait_state(ST_TRIM_COARSE, 100, ok);
    check(ok && band == 3'd4, $sformatf("forced: not in TRIM_COARSE at band 4 (band %0d)", band));
    check(last_w != 16'd64, "forced: a band count was made");
    wait_state(ST_LOCKED, 20000, ok);
    check(ok && band == 3'd4 && first_dir == -1, $sformatf("forced: no lock at band 4 from tdn (band %0d, first pulse %0d)", band, first_dir));
    force_band = 1'b0;

    check(rule_fails == 0, $sformatf("%0d cycles broke the pulse or state-output rules", rule_fails));
    check(bad_widths == 0, $sformatf("%0d trim pulses neither 6.4 nor 3.2 ns long", bad_widths));
    check(half_pulses > 0, "no half pulse in any case");
    check(virt_learns == 0, $sformatf("%0d coarse gains learned from the band's reading", virt_learns));
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_seq: failed");
    $finish;
  end

endmodule
