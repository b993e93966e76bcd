// tb_reset_values: every register's value after reset, through harx_ctrl's ports (the reset
// values of docs/registers.md), with fdiv and clk_word stopped (no ring yet), and the bus's
// reset: reg_rdata 0 while rst_n is low, whatever the address.
// rst_n is high at time 0, falls at 1 ns and rises after 5 clk_ref cycles; the reads start 3
// cycles after the release (the register block leaves reset two clk_ref edges after rst_n
// rises), inside START's 16 cycles:
//   CTRL 0x00000007, STATUS 0x00000831 (START, band 3, vctl_preset), COUNT 0, TRIM 0, ERRORS 0,
//   BITS 0, ID 0x48525801, every unmapped address (0x07 to 0x3f) 0.
// Prints `failures = N`; exits non-zero (through $fatal) if N > 0.
`timescale 1ns / 1ps

module tb_reset_values;
  import harx_regs_pkg::*;

  logic clk_ref = 1'b0;
  always #3.2 clk_ref = ~clk_ref;

  logic        rst_n = 1'b1;
  logic [5:0]  reg_addr = 6'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic [2:0]  band;
  logic        pd_en, tup, tdn, ring_en, vctl_preset, div_rst_n, lock, cal_fail;
  logic [63:0] data;
  logic        data_valid;

  harx_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .fdiv(1'b0), .clk_word(1'b0), .word(32'd0),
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

  // One-cycle reads: the address after a falling edge, its value at the next falling edge.
  task automatic reg_read(input int addr, output logic [31:0] value);
    reg_addr = 6'(addr);
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  initial begin
    logic [31:0] v;
    #1 rst_n = 1'b0;
    // the bus in reset: every address reads 0
    for (int a = 0; a < 5; a++) begin
      @(negedge clk_ref);
      reg_addr = 6'(a);
      @(negedge clk_ref);
      check(reg_rdata === 32'd0, $sformatf("in reset: address %0d reads %h, want 0", a, reg_rdata));
    end
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    reg_read(CTRL_ADDR, v);
    check(v === 32'h0000_0007, $sformatf("CTRL %h, want 00000007", v));
    reg_read(STATUS_ADDR, v);
    check(v === 32'h0000_0831, $sformatf("STATUS %h, want 00000831 (START, band 3, vctl_preset)", v));
    reg_read(COUNT_ADDR, v);
    check(v === 32'd0, $sformatf("COUNT %h, want 0", v));
    reg_read(TRIM_ADDR, v);
    check(v === 32'd0, $sformatf("TRIM %h, want 0", v));
    reg_read(ERRORS_ADDR, v);
    check(v === 32'd0, $sformatf("ERRORS %h, want 0", v));
    reg_read(BITS_ADDR, v);
    check(v === 32'd0, $sformatf("BITS %h, want 0", v));
    reg_read(ID_ADDR, v);
    check(v === 32'h4852_5801, $sformatf("ID %h, want 48525801", v));
    check(dut.u_seq.state == 4'(ST_START), $sformatf("the reads ran past START (state %0d)", dut.u_seq.state));
    for (int a = 7; a < 64; a++) begin
      reg_read(a, v);
      check(v === 32'd0, $sformatf("unmapped address %0d reads %h, want 0", a, v));
    end
    $display("reset values: %0d failures", failures);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_reset_values: failed");
    $finish;
  end

endmodule
