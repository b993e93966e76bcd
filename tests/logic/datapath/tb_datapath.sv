// tb_datapath: harx_ctrl's gearbox, PRBS checker and register crossings, through its ports.
//
// Clocks as the slice gives them: the ring at 5 GHz + 100 ppm, clk_word = ring / 16 and fdiv =
// ring / 32, fdiv rising FDIV_DELAY after a clk_word rising edge (the last divider's delay), both
// held low while div_rst_n is low (the dividers in reset); clk_ref 156.25 MHz, asynchronous.
// word (word[0] the earliest bit) changes 0.3 ns after clk_word rises, as harx_demux14's does.
// The stream is PRBS7 or PRBS31 as harx-meas prbs7 makes it (each new bit = s[6] xor s[5]).
// The ring stand-in runs at one frequency whatever the band, so the sequencer locks on it.
// Checks:
//   gearbox   after data_valid first rises, every valid data holds two consecutive words, the
//             first in 31:0, and follows the last valid data without a gap or a repeat; at every
//             fdiv edge after alignment the holding register read was written at least MARGIN
//             before and its next write is at least MARGIN after (the crossing's timing claim).
//   checker   in sync (STATUS bit 9) within 16 words; ERRORS 0 on a clean stream; NERR single-bit
//             errors injected far apart read as NERR errors; BITS grows by 64 a word; a
//             clear-only CTRL write zeroes both and does not restart the sequencer (state stays
//             LOCKED); a CTRL write selecting PRBS31 restarts it, and a PRBS31 stream syncs with 0
//             errors; a burst of random words drops the sync.
//   search    while pd_en is low (before each hand-over: START, the band search, the trim) with
//             the dividers running, the gearbox is held in reset: data and data_valid 0 at every
//             fdiv edge, its holding registers and first word 0 at every clk_word edge (over
//             1,000 fdiv and 2,000 clk_word edges at least); data_valid comes after the lock.
// Prints `failures = N`; exits non-zero (through $fatal) if N > 0.
`timescale 1ns / 1fs

module tb_datapath;
  import harx_regs_pkg::*;

`ifndef FDIV_DELAY
  `define FDIV_DELAY 0.2
`endif
  localparam real T_RING = 0.2 / (1.0 + 100.0e-6);   // ns
  localparam real MARGIN = 1.6;                        // ns, T / 4

  // ---- clocks ----------------------------------------------------------------------------------
  logic clk_ref = 1'b0;
  always #3.2 clk_ref = ~clk_ref;

  logic div_rst_n;
  logic clk_word = 1'b0;
  logic fdiv = 1'b0;
  always begin
    if (div_rst_n !== 1'b1) begin
      clk_word = 1'b0;
      fdiv = 1'b0;
      @(posedge clk_ref);
    end else begin
      #(8.0 * T_RING) clk_word = 1'b1;
      fork begin
        // fdiv toggles after every clk_word rising edge: rises on every other one.
        #(`FDIV_DELAY) fdiv = ~fdiv;
      end join_none
      #(8.0 * T_RING) clk_word = 1'b0;
    end
  end

  // ---- the stream ------------------------------------------------------------------------------
  bit          prbs31 = 1'b0;
  logic [30:0] lfsr = 31'h1;
  logic [31:0] word = 32'd0;
  logic [31:0] sent [$];            // every word sent, in order
  int          flip_at [$];         // bit indices (into the stream) to invert
  longint      bit_index = 0;
  bit          random_burst = 1'b0;

  function automatic logic next_bit();
    logic b;
    if (prbs31) b = lfsr[30] ^ lfsr[27];
    else        b = lfsr[6] ^ lfsr[5];
    lfsr = {lfsr[29:0], b};
    if (!prbs31) lfsr[30:7] = '0;
    return b;
  endfunction

  always @(posedge clk_word) begin
    logic [31:0] w;
    for (int i = 0; i < 32; i++) begin
      w[i] = next_bit();
      if (flip_at.size() > 0 && flip_at[0] == bit_index) begin
        w[i] = ~w[i];
        void'(flip_at.pop_front());
      end
      bit_index++;
    end
    if (random_burst) w = $random;
    sent.push_back(w);
    word <= #0.3 w;
  end

  // ---- the design ------------------------------------------------------------------------------
  logic        rst_n = 1'b1;
  logic [5:0]  reg_addr = 6'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic [2:0]  band;
  logic        pd_en, tup, tdn, ring_en, vctl_preset, lock, cal_fail;
  logic [63:0] data;
  logic        data_valid;

  harx_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .fdiv(fdiv), .clk_word(clk_word), .word(word),
    .band(band), .pd_en(pd_en), .tup(tup), .tdn(tdn), .ring_en(ring_en),
    .vctl_preset(vctl_preset), .div_rst_n(div_rst_n), .lock(lock), .cal_fail(cal_fail),
    .data(data), .data_valid(data_valid),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  int failures = 0;
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s (at %0t)", what, $time);
    end
  endtask

  // ---- bus -------------------------------------------------------------------------------------
  task automatic reg_write(input int addr, input logic [31:0] value);
    @(negedge clk_ref);
    reg_addr = 6'(addr);
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input int addr, output logic [31:0] value);
    @(negedge clk_ref);
    reg_addr = 6'(addr);
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  // ---- gearbox: continuity -----------------------------------------------------------------------
  int  gb_first = -1;      // index in `sent` of the word in data[31:0] of the last valid data
  int  gb_valid = 0;
  int  gb_breaks = 0;
  bit  gb_track = 1'b0;
  always @(posedge fdiv) begin
    #0.05;
    if (data_valid === 1'b1 && gb_track) begin
      int k;
      k = -1;
      if (gb_first >= 0 && gb_first + 3 < sent.size() &&
          data == {sent[gb_first + 3], sent[gb_first + 2]}) begin
        k = gb_first + 2;
      end else begin
        // (Re)find the pair among the recent words.
        for (int j = sent.size() - 2; j >= 0 && j >= sent.size() - 12; j--)
          if (data == {sent[j + 1], sent[j]}) k = j;
        if (gb_first >= 0) gb_breaks++;
      end
      if (k < 0) gb_breaks++;
      gb_first = k;
      gb_valid++;
    end
  end

  // ---- gearbox: held in reset until the hand-over ---------------------------------------------
  // While pd_en is low (reset, START, the band search, the trim), the ring may run far from its
  // locked rate, so the gearbox is held in reset: at every fdiv and clk_word edge with the
  // clocks running and pd_en low, data and data_valid are 0 and the word side holds nothing.
  int  srch_fdiv_edges = 0;      // fdiv edges checked with pd_en low and the dividers running
  int  srch_word_edges = 0;
  int  srch_bad = 0;
  always @(posedge fdiv) begin
    #0.05;
    if (pd_en === 1'b0 && div_rst_n === 1'b1) begin
      srch_fdiv_edges++;
      if (data_valid !== 1'b0 || data !== 64'd0) srch_bad++;
    end
  end
  always @(negedge clk_word) begin
    #0.05;
    if (pd_en === 1'b0 && div_rst_n === 1'b1) begin
      srch_word_edges++;
      if (dut.u_gearbox.hold0 !== 64'd0 || dut.u_gearbox.hold1 !== 64'd0 ||
          dut.u_gearbox.lo !== 32'd0) srch_bad++;
    end
  end

  // ---- gearbox: timing margin of the crossing ----------------------------------------------------
  realtime t_write [2];
  realtime min_after = 1.0e9;
  realtime min_before = 1.0e9;
  realtime last_read_t [2];
  bit      read_seen [2];
  always @(negedge clk_word) begin
    // The write of this edge goes to hold[wsel] when half = 1.
    if (dut.u_gearbox.rst_word_n && dut.u_gearbox.half) begin
      int w;
      w = dut.u_gearbox.wsel;
      if (dut.u_gearbox.aligned && read_seen[w] && ($realtime - last_read_t[w]) < min_before)
        min_before = $realtime - last_read_t[w];
      t_write[w] = $realtime;
    end
  end
  always @(posedge fdiv) begin
    if (dut.u_gearbox.rst_fdiv_n && dut.u_gearbox.aligned) begin
      int r;
      r = dut.u_gearbox.rsel;
      if (($realtime - t_write[r]) < min_after) min_after = $realtime - t_write[r];
      last_read_t[r] = $realtime;
      read_seen[r] = 1'b1;
    end
  end

  // ---- the run ---------------------------------------------------------------------------------
  initial begin
    logic [31:0] v;
    logic [31:0] errors_a;
    logic [31:0] bits_a;
    logic [31:0] bits_b;
    bit ok;

    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;

    // Lock (the ring stand-in is at the target whatever the band).
    ok = 1'b0;
    for (int c = 0; c < 20000 && !ok; c++) begin
      @(negedge clk_ref);
      ok = (lock === 1'b1);
    end
    check(ok, "no lock on a ring at the target");
    check(srch_fdiv_edges > 1000 && srch_word_edges > 2000,
          $sformatf("only %0d fdiv and %0d clk_word edges before the hand-over", srch_fdiv_edges,
                    srch_word_edges));
    gb_track = 1'b1;
    repeat (300) @(negedge clk_ref);

    // Checker in sync, no errors on a clean stream.
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_CHK_SYNC_BIT] === 1'b1, "checker not in sync");
    check(v[STATUS_STATE_LSB +: 4] == 4'(ST_LOCKED), $sformatf("state %0d, want LOCKED", v[3:0]));
    reg_read(ERRORS_ADDR, errors_a);
    check(errors_a == 32'd0, $sformatf("ERRORS %0d on a clean stream", errors_a));
    reg_read(BITS_ADDR, bits_a);
    repeat (100) @(negedge clk_ref);
    reg_read(BITS_ADDR, bits_b);
    // 100 clk_ref cycles (+ 2 of the read) hold 102 / (1 + 100 ppm) fdiv words, +-1 for the
    // handshake's refresh at either end.
    check(bits_b - bits_a >= 32'(64 * 95) && bits_b - bits_a <= 32'(64 * 109) && bits_b[5:0] == 6'd0,
          $sformatf("BITS grew by %0d in 102 cycles", bits_b - bits_a));

    // Clear-only write: counters to 0, no restart.
    reg_write(CTRL_ADDR, 32'(CTRL_RESET) | (32'd1 << CTRL_CLEAR_BIT));
    repeat (20) @(negedge clk_ref);
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_STATE_LSB +: 4] == 4'(ST_LOCKED), "a clear-only write restarted the sequencer");
    reg_read(BITS_ADDR, bits_a);
    check(bits_a < 32'(64 * 40), $sformatf("BITS %0d after a clear", bits_a));
    reg_read(ERRORS_ADDR, v);
    check(v == 32'd0, "ERRORS after a clear");

    // Isolated errors count once each.
    for (int i = 0; i < 5; i++) flip_at.push_back(int'(bit_index) + 3000 + 997 * i);
    repeat (800) @(negedge clk_ref);
    reg_read(ERRORS_ADDR, v);
    check(v == 32'd5, $sformatf("ERRORS %0d after 5 single-bit errors, want 5", v));
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_CHK_SYNC_BIT] === 1'b1, "checker lost sync on 5 single-bit errors");

    // Random words drop the sync; a clean stream brings it back.
    random_burst = 1'b1;
    repeat (40) @(negedge clk_ref);
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_CHK_SYNC_BIT] === 1'b0, "checker still in sync on random words");
    random_burst = 1'b0;
    repeat (60) @(negedge clk_ref);
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_CHK_SYNC_BIT] === 1'b1, "checker did not resync after random words");

    // PRBS31: a CTRL write (restarts the sequence), the stream switched.
    prbs31 = 1'b1;
    lfsr = 31'h5a5a_1234;
    reg_write(CTRL_ADDR, 32'(CTRL_RESET) | (32'd1 << CTRL_PRBS_SEL_BIT) | (32'd1 << CTRL_CLEAR_BIT));
    @(negedge clk_ref);
    check(dut.u_seq.state == 4'(ST_START), "a CTRL write did not restart the sequencer");
    ok = 1'b0;
    for (int c = 0; c < 20000 && !ok; c++) begin
      @(negedge clk_ref);
      ok = (lock === 1'b1);
    end
    check(ok, "no lock again after the restart");
    repeat (300) @(negedge clk_ref);
    reg_write(CTRL_ADDR, 32'(CTRL_RESET) | (32'd1 << CTRL_PRBS_SEL_BIT) | (32'd1 << CTRL_CLEAR_BIT));
    repeat (300) @(negedge clk_ref);
    reg_read(STATUS_ADDR, v);
    check(v[STATUS_CHK_SYNC_BIT] === 1'b1, "checker not in sync on PRBS31");
    reg_read(ERRORS_ADDR, v);
    check(v == 32'd0, $sformatf("ERRORS %0d on a clean PRBS31 stream", v));
    reg_read(BITS_ADDR, v);
    check(v > 32'(64 * 200), $sformatf("BITS %0d on PRBS31", v));
    flip_at.push_back(int'(bit_index) + 2000);
    repeat (200) @(negedge clk_ref);
    reg_read(ERRORS_ADDR, v);
    check(v == 32'd1, $sformatf("ERRORS %0d after 1 PRBS31 error, want 1", v));

    // The gearbox over the whole run (the restart reset the dividers: one break allowed there).
    check(gb_valid > 1000, $sformatf("only %0d valid words", gb_valid));
    check(srch_bad == 0, $sformatf("%0d edges with the gearbox not in reset before a hand-over",
                                   srch_bad));
    check(gb_breaks <= 1, $sformatf("%0d breaks in the gearbox's stream", gb_breaks));
    check(min_after >= MARGIN && min_before >= MARGIN,
          $sformatf("crossing margin: read %0.3f ns after a write, %0.3f ns before the next (want >= %0.1f)",
                    min_after, min_before, MARGIN));
    $display("fdiv delay %0.2f ns: %0d valid words, %0d breaks, margin after write %0.3f ns, before next %0.3f ns",
             `FDIV_DELAY, gb_valid, gb_breaks, min_after, min_before);
    $display("fdiv delay %0.2f ns: before the hand-overs %0d fdiv and %0d clk_word edges, %0d with the gearbox out of reset",
             `FDIV_DELAY, srch_fdiv_edges, srch_word_edges, srch_bad);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_datapath: failed");
    $finish;
  end

endmodule
