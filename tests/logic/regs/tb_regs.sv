// tb_regs: harx_regs alone, ERRORS and BITS read as one pair (docs/registers.md, ERRORS and
// BITS). The checker's counters are the bench's: on every fdiv rising edge errors = k and
// bits = 64 k, k the fdiv edges since reset, so a pair of one moment has bits = 64 x errors
// exactly, and errors tells how old the pair is.
// fdiv runs at FDIV_PERIOD (ns; clk_ref 6.4 ns), asynchronous to clk_ref.
// Reads as a host makes them: reg_addr set after a clk_ref falling edge, reg_rdata taken one
// cycle later (the value of the read's first cycle); the address stays until the next access
// (reg_read), or changes in the cycle its value is taken (one-cycle reads).
// Checks:
//   pair       ERRORS, then 0 to 80 cycles of other reads (STATUS) or of an idle address
//              (COUNT), then BITS: BITS = 64 x ERRORS, and ERRORS is at most 16 fdiv edges old
//              when it is read (a factor of 2, swapped registers or a stale pair fail); and
//              one-cycle reads, ERRORS then BITS in the next cycle
//   parked     reg_addr left on ERRORS for 30 cycles after its value is taken: ERRORS taken
//              again there is the running count, and BITS after it is 64 x the first ERRORS
//   first      the first BITS cycle after ERRORS returns the pair's BITS; the address left on
//              BITS, every later cycle returns the count as it grows
//   alone      BITS read with no ERRORS read since the last BITS read: the running count
//   reset      ERRORS and BITS read 0 while fdiv has not yet run after reset
// Prints `failures = N`; exits non-zero (through $fatal) if N > 0.
`timescale 1ns / 1ps

module tb_regs;
  import harx_regs_pkg::*;

`ifndef FDIV_PERIOD
  `define FDIV_PERIOD 6.1
`endif

  logic clk = 1'b0;
  always #3.2 clk = ~clk;
  logic fdiv = 1'b0;
  bit   fdiv_run = 1'b0;
  always begin
    #(`FDIV_PERIOD / 2.0);
    if (fdiv_run) fdiv = ~fdiv;
  end

  logic        rst_n = 1'b1;        // both fall at 1 ns: an edge for the asynchronous resets
  logic        rst_fdiv_n = 1'b1;
  logic [5:0]  reg_addr = 6'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic        restart, enable, force_band, prbs_sel_fdiv, clear_fdiv;
  logic [2:0]  start_band, forced_band;
  logic [1:0]  loop_mode;
  logic [31:0] chk_errors = 32'd0;
  logic [31:0] chk_bits = 32'd0;
  longint      k = 0;

  always @(posedge fdiv) begin
    if (rst_fdiv_n) begin
      k = k + 1;
      chk_errors <= 32'(k);
      chk_bits   <= 32'(64 * k);
    end
  end

  harx_regs dut (
    .clk(clk), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .restart(restart), .enable(enable), .start_band(start_band), .force_band(force_band),
    .forced_band(forced_band), .loop_mode(loop_mode),
    .seq_state(4'(ST_LOCKED)), .band(3'd4), .lock(1'b1), .cal_fail(1'b0), .pd_en(1'b1),
    .vctl_preset(1'b0), .last_n(16'd256), .last_w(16'd256), .trim_pulses(16'd10),
    .trim_counts(8'd3), .losses(8'd0),
    .fdiv(fdiv), .rst_fdiv_n(rst_fdiv_n), .prbs_sel_fdiv(prbs_sel_fdiv), .clear_fdiv(clear_fdiv),
    .chk_in_sync(1'b1), .chk_errors(chk_errors), .chk_bits(chk_bits)
  );

  int failures = 0;
  int gaps [10] = '{0, 1, 2, 3, 5, 8, 13, 20, 40, 80};   // cycles between ERRORS and BITS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s (at %0t)", what, $time);
    end
  endtask

  task automatic reg_read(input int addr, output logic [31:0] value);
    @(negedge clk);
    reg_addr = 6'(addr);
    @(negedge clk);
    value = reg_rdata;
  endtask

  initial begin
    logic [31:0] e, b, b2, b3, s;
    longint k_at;
    #1 rst_n = 1'b0;
    rst_fdiv_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    rst_fdiv_n = 1'b1;
    repeat (4) @(negedge clk);

    // reset: nothing counted yet
    reg_read(ERRORS_ADDR, e);
    reg_read(BITS_ADDR, b);
    check(e == 0 && b == 0, $sformatf("reset: ERRORS %0d, BITS %0d before fdiv runs, want 0, 0", e, b));

    fdiv_run = 1'b1;
    repeat (60) @(negedge clk);

    // pair: with other reads, and with an idle address, between ERRORS and BITS
    for (int mode = 0; mode < 2; mode++) begin
      foreach (gaps[i]) begin
        @(negedge clk);
        reg_addr = 6'(ERRORS_ADDR);
        k_at = k;
        @(negedge clk);
        e = reg_rdata;
        if (mode == 0) begin
          for (int g = 0; g < gaps[i]; g++) reg_read(STATUS_ADDR, s);
        end else begin
          reg_addr = 6'(COUNT_ADDR);
          repeat (gaps[i]) @(negedge clk);
        end
        reg_read(BITS_ADDR, b);
        check(b == 32'(64) * e,
              $sformatf("pair (%s, gap %0d): ERRORS %0d, BITS %0d, want BITS = 64 x ERRORS = %0d",
                        mode == 0 ? "STATUS reads" : "idle address", gaps[i], e, b, 64 * e));
        check(e != 0 && longint'(e) <= k_at && k_at - longint'(e) <= 16,
              $sformatf("pair (gap %0d): ERRORS %0d when the count was at %0d", gaps[i], e, k_at));
        // move off BITS so that the next pair starts clean
        reg_read(STATUS_ADDR, s);
        repeat (7) @(negedge clk);
      end
    end

    // one-cycle reads: ERRORS, BITS in the next cycle, each taken one cycle after its address
    for (int r = 0; r < 12; r++) begin
      @(negedge clk);
      reg_addr = 6'(ERRORS_ADDR);
      @(negedge clk);
      e = reg_rdata;
      reg_addr = 6'(BITS_ADDR);
      @(negedge clk);
      b = reg_rdata;
      reg_addr = 6'(STATUS_ADDR);
      check(b == 32'(64) * e, $sformatf("one-cycle reads %0d: ERRORS %0d, BITS %0d, want %0d", r, e, b, 64 * e));
      repeat (r % 5) @(negedge clk);
    end

    // parked: the address on ERRORS for 30 cycles after its value is taken, then BITS
    @(negedge clk);
    reg_addr = 6'(ERRORS_ADDR);
    @(negedge clk);
    e = reg_rdata;
    repeat (30) @(negedge clk);
    s = reg_rdata;            // ERRORS again, 30 cycles into the read
    reg_addr = 6'(BITS_ADDR);
    @(negedge clk);
    b = reg_rdata;
    check(s >= e + 20, $sformatf("parked: ERRORS %0d, then %0d 30 cycles on: want the count to run", e, s));
    check(b == 32'(64) * e, $sformatf("parked: ERRORS %0d, BITS %0d, want %0d", e, b, 64 * e));

    // first: the address stays on BITS; the next cycle and 40 cycles on read the growing count
    @(negedge clk);
    b2 = reg_rdata;
    repeat (40) @(negedge clk);
    b3 = reg_rdata;
    check(b2 >= b && b3 >= b2 + 32'(64 * 30),
          $sformatf("first: BITS %0d (the pair's), then %0d, then %0d 40 cycles on: want the count to run",
                    b, b2, b3));

    // alone: a BITS read with no ERRORS read since the last BITS read gives the running count
    reg_read(STATUS_ADDR, s);
    repeat (50) @(negedge clk);
    k_at = k;
    reg_read(BITS_ADDR, b);
    check(longint'(b) <= 64 * k_at + 64 * 4 && 64 * k_at - longint'(b) <= 64 * 16 && b[5:0] == 0,
          $sformatf("alone: BITS %0d with the count at %0d bits", b, 64 * k_at));

    $display("fdiv period %0.2f ns: %0d fdiv edges", `FDIV_PERIOD, k);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_regs: failed");
    $finish;
  end

endmodule
