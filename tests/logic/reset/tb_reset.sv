// tb_reset: harx_ctrl's outputs must be known (0 or 1, never x or z) in reset and after it, and
// every output must hold its reset value while rst_n is low and until the clk_ref domain's
// reset synchroniser releases.
//
// Two instances run side by side from the same clk_ref and rst_n:
//   u_run   fdiv and clk_word running (clk_word 310.6 MHz, asynchronous to clk_ref; fdiv its half,
//           0.2 ns after clk_word rises, as the divider gives), word random from a fixed seed;
//   u_stop  fdiv and clk_word held low from time 0, word 0: their domains can only be reset
//           asynchronously.
// rst_n is high at time 0 (every flop unknown), falls at 1 ns, stays low for RESET_CYCLES
// clk_ref cycles and rises between two clk_ref edges. Samples: 10 ps after every rising and
// falling edge of clk_ref, of u_run's clk_word and of its fdiv, from 1 ns after rst_n falls until
// CHECK_CYCLES clk_ref cycles after it rises (the synchroniser's two edges and 78 cycles more),
// while reg_addr walks every address 0..63 after the release so that each register and the
// unmapped space reach reg_rdata. A sample counts, over all 109 output bits of each instance,
// the bits that are unknown (x or z) and, from the reset until the second clk_ref rising edge
// after rst_n rises (HOLD: the synchroniser's release), the bits that differ from their reset
// value: band = CTRL.start_band's reset (3), vctl_preset 1, every other output 0 (ring_en,
// div_rst_n, pd_en, tup, tdn, lock, cal_fail, data, data_valid, reg_rdata). The figure is the
// worst sample of either instance: one line `reset_unknowns = N` on stdout; what was wrong goes
// to stderr. The run fails (non-zero exit, through $fatal) if N > 0, if the counting function
// misses its known answers (5 unknown bits of a fixed vector; 2 wrong and 1 unknown of another
// against the reset values), or if the clocks did not run as the cases need (clk_ref and
// u_run's fdiv and clk_word toggling, u_stop's clocks still).
// INJECT_X (a define) makes one output bit of u_run unknown: the run must then report 1.
// tests/logic/reset/test.sh plants wrong reset values in a copy of rtl/ (run.sh --rtl).
`timescale 1ns / 1ps

module tb_reset;

  localparam int RESET_CYCLES = 5;
  localparam int CHECK_CYCLES = 80;
  localparam int OUT_BITS = 3 + 9 + 64 + 1 + 32;
  // The reset value of every output bit (bit 108, the injection's, is 0).
  localparam logic [OUT_BITS-1:0] RESET_VALUE = OUT_BITS'(3) | (OUT_BITS'(1) << 7);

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

  // ---- counting unknown bits, and bits off their reset value -----------------------------------
  function automatic int unknowns(input logic [OUT_BITS-1:0] v);
    int n = 0;
    for (int i = 0; i < OUT_BITS; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction
  // Bits unknown or, with hold, not at their reset value.
  function automatic int bad_bits(input logic [OUT_BITS-1:0] v, input bit hold);
    int n = 0;
    for (int i = 0; i < OUT_BITS; i++)
      if ((v[i] !== 1'b0 && v[i] !== 1'b1) || (hold && v[i] !== RESET_VALUE[i])) n++;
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

  task automatic report(input string name, input logic [OUT_BITS-1:0] v, input bit hold,
                        input string where);
    for (int i = 0; i < OUT_BITS; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1)
        $fwrite(32'h8000_0002, "tb_reset: %s: %s bit %0d unknown (%b) at %s\n",
                name, port_of(i), i, v[i], where);
      else if (hold && v[i] !== RESET_VALUE[i])
        $fwrite(32'h8000_0002, "tb_reset: %s: %s bit %0d is %b, its reset value %b, at %s\n",
                name, port_of(i), i, v[i], RESET_VALUE[i], where);
  endtask

  // ---- clock activity --------------------------------------------------------------------------
  int ref_edges = 0;
  int fdiv_run_edges = 0;
  int word_run_edges = 0;
  int stop_edges = 0;
  always @(posedge clk_ref) ref_edges++;
  always @(posedge fdiv_run) fdiv_run_edges++;
  always @(posedge clk_word_run) word_run_edges++;
  always @(posedge fdiv_stop or posedge clk_word_stop) stop_edges++;

  // ---- the run ---------------------------------------------------------------------------------
  int worst = 0;
  int worst_run = 0;
  int worst_stop = 0;
  bit reported_run = 1'b0;
  bit reported_stop = 1'b0;
  bit sampling = 1'b0;      // from 1 ns after rst_n falls to CHECK_CYCLES after it rises
  bit hold = 1'b0;          // outputs must hold their reset values
  int samples = 0;
  int rises_after = 0;      // clk_ref rising edges since rst_n rose

  task automatic sample(input string edge_name);
    int n_run;
    int n_stop;
    string where;
    n_run  = bad_bits(out_run, hold);
    n_stop = bad_bits(out_stop, hold);
    where  = $sformatf("%0.3f ns (%s, %0s)", $realtime, edge_name, hold ? "in reset" : "after it");
    samples++;
    if (n_run > worst_run) worst_run = n_run;
    if (n_stop > worst_stop) worst_stop = n_stop;
    if (n_run > 0 && !reported_run) begin
      report("fdiv and clk_word running", out_run, hold, where);
      reported_run = 1'b1;
    end
    if (n_stop > 0 && !reported_stop) begin
      report("fdiv and clk_word stopped", out_stop, hold, where);
      reported_stop = 1'b1;
    end
  endtask

  // 10 ps after each edge of each clock, once the flops have taken it.
  always @(posedge clk_ref)      if (sampling) #0.01 sample("clk_ref rising");
  always @(negedge clk_ref)      if (sampling) #0.01 sample("clk_ref falling");
  always @(posedge clk_word_run) if (sampling) #0.01 sample("clk_word rising");
  always @(negedge clk_word_run) if (sampling) #0.01 sample("clk_word falling");
  always @(posedge fdiv_run)     if (sampling) #0.01 sample("fdiv rising");
  always @(negedge fdiv_run)     if (sampling) #0.01 sample("fdiv falling");

  // The hold ends at the clk_ref domain's release: its synchroniser's second rising edge after
  // rst_n rises (samples at that edge, 10 ps on, still hold: the outputs follow the state a
  // cycle later).
  always @(posedge clk_ref) if (rst_n === 1'b1 && sampling) begin
    rises_after++;
    if (rises_after == 3) hold = 1'b0;
  end

  initial begin
    logic [OUT_BITS-1:0] known;
    bit bad;
    bad = 1'b0;

    // Known answers of the counters: 3 x and 2 z among 0s and 1s; against the reset values,
    // band's bit 0 cleared and lock set (2 wrong) and one x.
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
    known = RESET_VALUE;
    known[0] = 1'b0;
    known[9] = 1'b1;
    known[80] = 1'bx;
    if (bad_bits(known, 1'b1) != 3 || bad_bits(known, 1'b0) != 1 || bad_bits(RESET_VALUE, 1'b1) != 0) begin
      $fwrite(32'h8000_0002, "tb_reset: the reset-value count gives %0d / %0d / %0d, want 3 / 1 / 0\n",
              bad_bits(known, 1'b1), bad_bits(known, 1'b0), bad_bits(RESET_VALUE, 1'b1));
      bad = 1'b1;
    end

    #1 rst_n = 1'b0;
    #1;
    hold = 1'b1;
    sampling = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk_ref);
    // Release between two edges (1.1 ns after a falling edge), then walk the addresses.
    #1.1 rst_n = 1'b1;
    for (int c = 0; c < CHECK_CYCLES; c++) begin
      @(negedge clk_ref);
      reg_addr = 6'(c);
    end
    #0.05 sampling = 1'b0;

    worst = (worst_run > worst_stop) ? worst_run : worst_stop;
    $display("reset_unknowns = %0d", worst);

    if (ref_edges < RESET_CYCLES + CHECK_CYCLES || fdiv_run_edges < CHECK_CYCLES ||
        word_run_edges < 2 * CHECK_CYCLES || stop_edges != 0 || hold || samples < 6 * CHECK_CYCLES) begin
      $fwrite(32'h8000_0002, "tb_reset: clocks not as the cases need (clk_ref %0d edges, running fdiv %0d, clk_word %0d, stopped clocks %0d, %0d samples, hold %0d)\n",
              ref_edges, fdiv_run_edges, word_run_edges, stop_edges, samples, hold);
      bad = 1'b1;
    end
    if (worst > 0) bad = 1'b1;
    if (bad) $fatal(1, "tb_reset: failed");
    $finish;
  end

endmodule
