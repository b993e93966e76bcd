// harx_freq_count: counts the rising edges of fdiv (ring / 32, asynchronous to clk_ref) over a
// window of W clk_ref cycles, for the sequencer's frequency comparisons.
//
// fdiv runs near clk_ref's own frequency (from half to twice it while the bands are searched),
// so it cannot be counted by sampling it as data in clk_ref. Instead:
// - fdiv domain: a 4-bit Gray counter advances on every fdiv rising edge. It runs freely (no
//   control crosses into fdiv) and only one of its bits changes per edge.
// - clk_ref domain: harx_sync samples the Gray value every clk_ref cycle through two flops; each
//   sample is the counter's old or new value. The binary difference of successive samples,
//   modulo 16, is the number of fdiv edges in that cycle: at most 2 at twice clk_ref, 3 with
//   the sampling's one-edge uncertainty, far below the 15 that a 4-bit counter can tell apart,
//   so the count never aliases.
// - start (one clk_ref cycle) loads the window W and clears the sum; for the next W cycles the
//   differences are added; then done is high for one cycle and count holds the sum until the
//   next start. The window is timed by clk_ref alone: a ring that gives no edges counts 0 and
//   the count still ends. A start while a count runs restarts it (and no done comes from the
//   abandoned one).
// The gated count is within one edge of W x f_fdiv / f_ref (the sampling's phase at the window's
// two ends). Sizes: W_BITS = 11 holds the longest window, 1024; CNT_BITS = 16 holds 2 x 1024
// edges (twice clk_ref) with room, and is the width of the COUNT register's N.
// Timing for the flow: the four Gray bits from fdiv to harx_sync's first flops need a skew
// below one fdiv period (2.64 ns at the fastest: fdiv = ring / 32 reaches 379 MHz in the
// schematic ring's top band at ff during the band search, 310 MHz on the drawn ring's
// extraction); a set_max_delay of one fdiv period does it.
module harx_freq_count #(
  parameter int W_BITS   = 11,
  parameter int CNT_BITS = 16
) (
  // fdiv domain
  input  logic                fdiv,
  input  logic                rst_fdiv_n,
  // clk_ref domain
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [W_BITS-1:0]   window,
  output logic                busy,
  output logic                done,
  output logic [CNT_BITS-1:0] count
);

  // ---- Gray code helpers -----------------------------------------------------------------------
  function automatic logic [3:0] gray2bin(input logic [3:0] g);
    gray2bin[3] = g[3];
    gray2bin[2] = g[3] ^ g[2];
    gray2bin[1] = g[3] ^ g[2] ^ g[1];
    gray2bin[0] = g[3] ^ g[2] ^ g[1] ^ g[0];
  endfunction

  function automatic logic [3:0] bin2gray(input logic [3:0] b);
    bin2gray = b ^ (b >> 1);
  endfunction

  // ---- fdiv domain: the free-running Gray counter ----------------------------------------------
  logic [3:0] gray_fdiv;

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) gray_fdiv <= 4'd0;
    else             gray_fdiv <= bin2gray(gray2bin(gray_fdiv) + 4'd1);
  end

  // ---- clk_ref domain: synchronise, difference, accumulate -------------------------------------
  logic [3:0] gray_ref;
  logic [3:0] bin_prev;
  logic [3:0] bin_now;
  logic [3:0] edges;          // fdiv edges in the last clk_ref cycle (0..3 in use)

  harx_sync #(.WIDTH(4)) u_gray_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray_fdiv),
    .q     (gray_ref)
  );

  assign bin_now = gray2bin(gray_ref);
  assign edges   = bin_now - bin_prev;   // modulo 16

  logic [W_BITS-1:0]   remaining;
  logic [CNT_BITS-1:0] sum;
  logic [CNT_BITS-1:0] sum_next;

  assign sum_next = sum + {{(CNT_BITS-4){1'b0}}, edges};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bin_prev  <= 4'd0;
      remaining <= '0;
      sum       <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      bin_prev <= bin_now;
      done     <= 1'b0;
      if (start) begin
        remaining <= window;
        sum       <= '0;
        busy      <= (window != '0);
        if (window == '0) begin
          // An empty window ends at once with a count of 0.
          done  <= 1'b1;
          count <= '0;
        end
      end else if (busy) begin
        sum       <= sum_next;
        remaining <= remaining - 1'b1;
        if (remaining == {{(W_BITS-1){1'b0}}, 1'b1}) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= sum_next;
        end
      end
    end
  end

endmodule
