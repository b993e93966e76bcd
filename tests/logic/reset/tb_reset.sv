// tb_reset: harx_ctrl's outputs must be known (0 or 1, never x or z) in reset and right after it.
//
// Two instances run side by side from the same clk_ref and rst_n:
//   u_run   fdiv and clk_word running (clk_word 310.6 MHz, asynchronous to clk_ref; fdiv its half,
//           0.2 ns after clk_word rises, as the divider gives), word random from a fixed seed;
//   u_stop  fdiv and clk_word held low from time 0, word 0: their domains can only be reset
//           asynchronously.
// rst_n is high at time 0 (every flop unknown), falls at 1 ns, stays low for RESET_CYCLES
// clk_ref cycles and rises between two clk_ref edges. From 1 ns after it falls until
// CHECK_CYCLES clk_ref cycles after it rises, every clk_ref falling edge counts the unknown bits
// of all 109 output bits of each instance, while reg_addr walks every address 0..63 so that each
// register and the unmapped space reach reg_rdata. The figure is the worst count of any sample
// of either instance: one line `reset_unknowns = N` on stdout; what was unknown goes to stderr.
// The run fails (non-zero exit, through $fatal) if N > 0, if the counting function misses its
// known answer (5 unknown bits of a fixed vector), or if the clocks did not run as the cases
// need (clk_ref and u_run's fdiv toggling, u_stop's clocks still).
// INJECT_X (a define) makes one output bit of u_run unknown: the run must then report 1.
`timescale 1ns / 1ps

module tb_reset;

  localparam int RESET_CYCLES = 5;
  localparam int CHECK_CYCLES = 80;
  localparam int OUT_BITS = 3 + 9 + 64 + 1 + 32;

  // ---- clocks ----------------------------------------------------------------------------------
  logic clk_ref = 1'b0;
  always #3.2 clk_ref = ~clk_ref;

  logic clk_word_run = 1'b0;
  always #1.61 clk_word_run = ~clk_word_run;
  logic fdiv_run = 1'b0;
  always @(posedge clk_word_run) fdiv_run <= #0.2 ~fdiv_run;

  logic clk_word_stop = 1'b0;
  logic fdiv_stop = 1'b0;

  int unsigned seed = 32'd20240611;
  logic [31:0] word_run = 32'd0;
  always @(posedge clk_word_run) word_run <= #0.3 $random(seed);
  logic [31:0] word_stop = 32'd0;

  // ---- stimulus --------------------------------------------------------------------------------
  logic        rst_n = 1'b1;
  logic [5:0]  reg_addr = 6'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic        reg_we = 1'b0;

  // ---- the two instances -----------------------------------------------------------------------
  logic [OUT_BITS-1:0] out_run;
  logic [OUT_BITS-1:0] out_stop;

  harx_ctrl u_run (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .fdiv        (fdiv_run),
    .clk_word    (clk_word_run),
    .word        (word_run),
    .band        (out_run[2:0]),
    .pd_en       (out_run[3]),
    .tup         (out_run[4]),
    .tdn         (out_run[5]),
    .ring_en     (out_run[6]),
    .vctl_preset (out_run[7]),
    .div_rst_n   (out_run[8]),
    .lock        (out_run[9]),
    .cal_fail    (out_run[10]),
    .data        (out_run[74:11]),
    .data_valid  (out_run[75]),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (out_run[107:76])
  );
  // One bit of the 109 is left for the injection; it is 0 unless INJECT_X.
`ifdef INJECT_X
  assign out_run[108] = 1'bx;
`else
  assign out_run[108] = 1'b0;
`endif

  harx_ctrl u_stop (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .fdiv        (fdiv_stop),
    .clk_word    (clk_word_stop),
    .word        (word_stop),
    .band        (out_stop[2:0]),
    .pd_en       (out_stop[3]),
    .tup         (out_stop[4]),
    .tdn         (out_stop[5]),
    .ring_en     (out_stop[6]),
    .vctl_preset (out_stop[7]),
    .div_rst_n   (out_stop[8]),
    .lock        (out_stop[9]),
    .cal_fail    (out_stop[10]),
    .data        (out_stop[74:11]),
    .data_valid  (out_stop[75]),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (out_stop[107:76])
  );
  assign out_stop[108] = 1'b0;

  // ---- counting unknown bits -------------------------------------------------------------------
  function automatic int unknowns(input logic [OUT_BITS-1:0] v);
    int n = 0;
    for (int i = 0; i < OUT_BITS; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic string port_of(input int i);
    if (i < 3)   return "band";
    if (i == 3)  return "pd_en";
    if (i == 4)  return "tup";
    if (i == 5)  return "tdn";
    if (i == 6)  return "ring_en";
    if (i == 7)  return "vctl_preset";
    if (i == 8)  return "div_rst_n";
    if (i == 9)  return "lock";
    if (i == 10) return "cal_fail";
    if (i < 75)  return "data";
    if (i == 75) return "data_valid";
    if (i < 108) return "reg_rdata";
    return "injected";
  endfunction

  task automatic report(input string name, input logic [OUT_BITS-1:0] v, input int cycle);
    for (int i = 0; i < OUT_BITS; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1)
        $fwrite(32'h8000_0002, "tb_reset: %s: %s bit %0d unknown (%b) at sample %0d\n",
                name, port_of(i), i, v[i], cycle);
  endtask

  // ---- clock activity --------------------------------------------------------------------------
  int ref_edges = 0;
  int fdiv_run_edges = 0;
  int stop_edges = 0;
  always @(posedge clk_ref) ref_edges++;
  always @(posedge fdiv_run) fdiv_run_edges++;
  always @(posedge fdiv_stop or posedge clk_word_stop) stop_edges++;

  // ---- the run ---------------------------------------------------------------------------------
  int worst = 0;
  int worst_run = 0;
  int worst_stop = 0;
  bit reported_run = 1'b0;
  bit reported_stop = 1'b0;

  task automatic sample(input int cycle);
    int n_run;
    int n_stop;
    n_run  = unknowns(out_run);
    n_stop = unknowns(out_stop);
    if (n_run > worst_run) worst_run = n_run;
    if (n_stop > worst_stop) worst_stop = n_stop;
    if (n_run > 0 && !reported_run) begin
      report("fdiv and clk_word running", out_run, cycle);
      reported_run = 1'b1;
    end
    if (n_stop > 0 && !reported_stop) begin
      report("fdiv and clk_word stopped", out_stop, cycle);
      reported_stop = 1'b1;
    end
  endtask

  initial begin
    logic [OUT_BITS-1:0] known;
    int samples;
    bit bad;
    bad = 1'b0;
    samples = 0;

    // Known answer of the counter: 3 x and 2 z among 0s and 1s.
    known = '0;
    known[0] = 1'bx;
    known[17] = 1'bz;
    known[40] = 1'b1;
    known[63] = 1'bx;
    known[100] = 1'bz;
    known[OUT_BITS-1] = 1'bx;
    if (unknowns(known) != 5) begin
      $fwrite(32'h8000_0002, "tb_reset: the unknown-bit count gives %0d for a vector with 5\n",
              unknowns(known));
      bad = 1'b1;
    end

    #1 rst_n = 1'b0;
    #1;
    // In reset: every sample at clk_ref's falling edge.
    repeat (RESET_CYCLES) begin
      @(negedge clk_ref);
      sample(samples);
      samples++;
    end
    // Release between two edges (1.1 ns after a falling edge), then walk the addresses.
    #1.1 rst_n = 1'b1;
    for (int c = 0; c < CHECK_CYCLES; c++) begin
      @(negedge clk_ref);
      sample(samples);
      samples++;
      reg_addr = 6'(c);
    end

    worst = (worst_run > worst_stop) ? worst_run : worst_stop;
    $display("reset_unknowns = %0d", worst);

    if (ref_edges < RESET_CYCLES + CHECK_CYCLES || fdiv_run_edges < CHECK_CYCLES || stop_edges != 0) begin
      $fwrite(32'h8000_0002, "tb_reset: clocks not as the cases need (clk_ref %0d edges, running fdiv %0d, stopped clocks %0d)\n",
              ref_edges, fdiv_run_edges, stop_edges);
      bad = 1'b1;
    end
    if (worst > 0) bad = 1'b1;
    if (bad) $fatal(1, "tb_reset: failed");
    $finish;
  end

endmodule
