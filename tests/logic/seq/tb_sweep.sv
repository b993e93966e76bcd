// tb_sweep: one calibration of harx_seq (with harx_freq_count) against the behavioural ring of
// tb_seq, from reset to lock, for the sweep in sweep.sh: the lock time and the ring's error at
// the hand-over, for one pulse step, one band table and one start band.
//
// Plusargs: +ppm=P (the ring's change for one up trim pulse, ppm), +dn=D (for one down pulse;
// P when absent), +qup=A and +qdn=B (the switch charge of an up and a down pulse, in tenths of
// a percent of its whole step, signed; 0 when absent), +scale=S (the tt band table, 3.30 to
// 7.97 GHz, times S / 1000), +sb=B (start band), +trace (one line a state change or count).
// The ring: f = f_band[band] x (1 + 1e-6 x vsteps); a pulse of length t moves vsteps by
// q + (s - q) x t / 6.4 ns, s its whole step (P up, -D down) and q its switch charge (A / 1000
// of P, B / 1000 of D): a pulse carries its switch's charge whole whatever its length, so a
// half pulse moves (s + q) / 2 and a quarter (s + 3 q) / 4; vsteps is 0 while vctl_preset. The
// phase loop stand-in pulls the ring to 5 GHz + 100 ppm once pd_en rises within 0.3 % of
// 5 GHz. fdiv and clk_word (ring / 32 and / 16) come from the ring. At most 30,000 clk_ref
// cycles.
// Prints one line:
//   sweep ppm P dn D qup A qdn B scale S sb B lock L fail F cycles C band N error_ppm E
// (C the clk_ref cycles from the reset's release to lock or CAL_FAIL, E the open ring's error
// when pd_en rose).
// Time precision 1 fs, so that fdiv's half period is exact to 0.3 ppm.
`timescale 1ns / 1fs

module tb_sweep;
  logic clk_ref = 1'b0;
  always #3.2 clk_ref = ~clk_ref;
  longint unsigned cycle = 0;
  always @(posedge clk_ref) cycle++;

  logic        rst_n = 1'b1;
  logic        fdiv = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_ref_n, rst_fdiv_n, rst_word_n, cnt_start, cnt_done, cnt_busy;
  logic [1:0]  cal_cause;
  logic [10:0] cnt_window;
  logic [15:0] cnt_value;
  logic [2:0]  band;
  logic        pd_en, tup, tdn, ring_en, vctl_preset, div_rst_n, lock, cal_fail;
  logic [3:0]  state;
  logic [15:0] last_n, last_w, trim_pulses;
  logic [7:0]  trim_counts, losses;
  logic [2:0]  start_band = 3'd0;

  harx_reset_sync u_rst_ref  (.clk(clk_ref), .rst_n_in(rst_n), .rst_n_out(rst_ref_n));
  harx_reset_sync u_rst_fdiv (.clk(fdiv),    .rst_n_in(rst_n), .rst_n_out(rst_fdiv_n));
  harx_reset_sync u_rst_word (.clk(clk_word), .rst_n_in(rst_n), .rst_n_out(rst_word_n));

  harx_freq_count u_count (
    .fdiv(fdiv), .rst_fdiv_n(rst_fdiv_n), .clk(clk_ref), .rst_n(rst_ref_n),
    .start(cnt_start), .window(cnt_window), .busy(cnt_busy), .done(cnt_done), .count(cnt_value)
  );

  harx_seq u_seq (
    .clk(clk_ref), .rst_n(rst_ref_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
    .restart(1'b0), .enable(1'b1),
    .start_band(start_band), .force_band(1'b0), .forced_band(3'd0), .loop_mode(2'd0),
    .cnt_start(cnt_start), .cnt_window(cnt_window), .cnt_done(cnt_done), .cnt_value(cnt_value),
    .band(band), .pd_en(pd_en), .tup(tup), .tdn(tdn), .ring_en(ring_en),
    .vctl_preset(vctl_preset), .div_rst_n(div_rst_n), .lock(lock), .cal_fail(cal_fail),
    .cal_cause(cal_cause), .state(state), .last_n(last_n), .last_w(last_w), .trim_pulses(trim_pulses),
    .trim_counts(trim_counts), .losses(losses)
  );

  real f_band [8];
  real ppm = 640.0;         // the ring's change for one up pulse
  real dn_ppm = 640.0;      // ... and for one down pulse
  real qup_ppm = 0.0;       // the up pulse's switch charge (ppm, whatever its length)
  real qdn_ppm = 0.0;       // ... and the down pulse's
  real vsteps = 0.0;        // the ring's change in ppm: a pulse adds its step x its length / 6.4 ns
  realtime t_up = 0.0, t_dn = 0.0;
  bit  pulled = 1'b0;
  real error_ppm = 0.0;
  logic pd_en_q = 1'b0;

  function automatic real f_open();
    return f_band[band] * (1.0 + 1.0e-6 * vsteps);
  endfunction

  function automatic real f_ring();
    if (pd_en && pulled) return 5.0 * (1.0 + 100.0e-6);
    return f_open();
  endfunction

  // The trim current's charge goes with the pulse's length, the switch's charge is whole.
  always @(posedge tup) t_up = $realtime;
  always @(negedge tup) if (vctl_preset !== 1'b1)
    vsteps = vsteps + qup_ppm + (ppm - qup_ppm) * ($realtime - t_up) / 6.4;
  always @(posedge tdn) t_dn = $realtime;
  always @(negedge tdn) if (vctl_preset !== 1'b1)
    vsteps = vsteps - qdn_ppm - (dn_ppm - qdn_ppm) * ($realtime - t_dn) / 6.4;

  always @(posedge clk_ref) begin
    if (vctl_preset) vsteps = 0.0;
    if (pd_en && !pd_en_q) begin
      error_ppm = (f_open() / 5.0 - 1.0) * 1.0e6;
      pulled = (error_ppm < 3000.0) && (error_ppm > -3000.0);
    end
    if (!pd_en) pulled = 1'b0;
    pd_en_q <= pd_en;
  end

  // clk_word toggles every 8 ring periods, fdiv on each of its falling edges.
  always begin
    if (ring_en !== 1'b1 || div_rst_n !== 1'b1 || !(f_ring() > 0.1)) begin
      fdiv = 1'b0;
      clk_word = 1'b0;
      @(posedge clk_ref);
    end else begin
      #(8.0 / f_ring()) clk_word = ~clk_word;
      if (!clk_word) fdiv = ~fdiv;
    end
  end

  // +trace: one line a state change or count (development aid; the sweep does not use it).
  bit trace = 1'b0;
  logic [3:0] state_tr = 4'd0;
  always @(posedge clk_ref) begin
    if (trace && (state != state_tr || cnt_done))
      $display("trace cycle %0d state %0d band %0d N %0d W %0d shift_ppm %0.0f pulses %0d err_ppm %0.0f",
               cycle, state, band, last_n, last_w, vsteps, trim_pulses, (f_open() / 5.0 - 1.0) * 1.0e6);
    state_tr <= state;
  end

  initial begin
    int p;
    int pd;
    int qa;
    int qb;
    int s;
    int b;
    longint unsigned t0;
    if (!$value$plusargs("ppm=%d", p) || !$value$plusargs("scale=%d", s) ||
        !$value$plusargs("sb=%d", b) || p <= 0 || s <= 0 || b < 0 || b > 7)
      $fatal(1, "tb_sweep: needs +ppm=P +scale=S +sb=B (P, S > 0, B 0..7)");
    ppm = p;
    if (!$value$plusargs("dn=%d", pd)) pd = p;
    if (pd <= 0) $fatal(1, "tb_sweep: +dn=D needs D > 0");
    dn_ppm = pd;
    if (!$value$plusargs("qup=%d", qa)) qa = 0;
    if (!$value$plusargs("qdn=%d", qb)) qb = 0;
    if (qa < -500 || qa > 500 || qb < -500 || qb > 500) $fatal(1, "tb_sweep: +qup, +qdn within +-500");
    qup_ppm = ppm * qa / 1000.0;
    qdn_ppm = dn_ppm * qb / 1000.0;
    trace = $test$plusargs("trace");
    start_band = 3'(b);
    for (int i = 0; i < 8; i++) f_band[i] = (s / 1000.0) * 3.30 * ((7.97 / 3.30) ** (i / 7.0));
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    t0 = cycle;
    for (int c = 0; c < 30000 && lock !== 1'b1 && cal_fail !== 1'b1; c++) @(negedge clk_ref);
    $display("sweep ppm %0d dn %0d qup %0d qdn %0d scale %0d sb %0d lock %0d fail %0d cycles %0d band %0d error_ppm %0.0f",
             p, pd, qa, qb, s, b, lock, cal_fail, cycle - t0, band, error_ppm);
    $finish;
  end
endmodule
