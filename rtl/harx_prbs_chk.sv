// harx_prbs_chk: a self-synchronising PRBS7 / PRBS31 checker on the gearbox's 64-bit words
// (fdiv domain), data[0] the earliest bit.
//
// Sequences (not inverted, as harx-meas prbs7 sends them): PRBS7, x^7 + x^6 + 1, each bit
// b[n] = b[n-6] xor b[n-7]; PRBS31, x^31 + x^28 + 1, b[n] = b[n-28] xor b[n-31]. prbs_sel
// picks one (0: PRBS7, 1: PRBS31); a change of prbs_sel drops the sync.
// The register `hist` holds the last 31 bits (hist[30] the latest): enough for either sequence.
// - Unsynchronised, hist is loaded from the received bits, and each bit of a word is predicted
//   from the received bits before it (within the word and from hist). A word whose 64 bits are
//   all predicted (and which is not all zero: the all-zero stream is the LFSR's lock-up state
//   and predicts itself) puts the checker in sync: 64 consecutive predicted bits.
// - In sync, hist runs on its own: the 64 expected bits of a word follow from hist alone, so a
//   received bit that differs counts once (an isolated error counts one, not the three that a
//   self-synchronising predictor would give). More than 32 errors in one word, or more than 128
//   in a block of 8 words in sync (a quarter of their bits), drop the checker back to
//   unsynchronised: a random stream errs in half its bits.
// - Counters, saturating at 2^32 - 1: errors (differing bits in sync) and bits (64 per word
//   checked in sync); clear (one fdiv cycle) zeroes both. Only words with valid high count.
// Sizes: a word's errors need 7 bits (0..64); the block's 9 bits (0..8 x 32 = 256). The
// counters follow their word by two fdiv cycles.
module harx_prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] data,
  input  logic        valid,
  input  logic        prbs_sel,
  input  logic        clear,
  output logic        in_sync,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  localparam int H = 31;   // history length
  localparam int N = 64;   // bits a word

  // ---- the own prediction as masks of hist ------------------------------------------------------
  // Bit i of the word that hist alone predicts is the xor of the hist bits in its mask: the
  // recurrence unrolled at elaboration (masks, N masks of H bits, bit i's at i x H), so each bit
  // is one xor tree (at most 31 inputs, depth 5) instead of a chain through the word's earlier
  // bits.
  function automatic logic [N*H-1:0] own_masks(input int t1, input int t2);
    logic [(H+N)*H-1:0] m;   // m[k x H +: H]: the hist bits whose xor is stream bit k
    m = '0;
    for (int k = 0; k < H; k++) m[k*H + k] = 1'b1;
    for (int k = H; k < H + N; k++) m[k*H +: H] = m[(k - t1)*H +: H] ^ m[(k - t2)*H +: H];
    return m[(H+N)*H-1 : H*H];
  endfunction

  localparam logic [N*H-1:0] MASKS7  = own_masks(6, 7);
  localparam logic [N*H-1:0] MASKS31 = own_masks(28, 31);

  logic [H-1:0] hist;
  logic         prbs_sel_q;

  // ---- predictions -----------------------------------------------------------------------------
  // x: the received stream, hist then data, x[H + i] = data[i].
  logic [H+N-1:0] x;
  logic [N-1:0]   pred_rx;   // each data bit as predicted from the received bits before it
  logic [N-1:0]   own;       // each data bit as predicted from hist alone
  logic [N-1:0]   diff;      // data xor own prediction

  assign x = {data, hist};

  for (genvar i = 0; i < N; i++) begin : g_bit
    assign pred_rx[i] = prbs_sel ? (x[H + i - 28] ^ x[H + i - 31]) : (x[H + i - 6] ^ x[H + i - 7]);
    assign own[i]     = prbs_sel ? ^(hist & MASKS31[i*H +: H]) : ^(hist & MASKS7[i*H +: H]);
  end

  assign diff = data ^ own;

  // ---- error count of the word: a balanced adder tree, registered after its third level -------
  // (pc4_q: eight counts of 8 bits each), so that the prediction, the tree and what follows take
  // three fdiv cycles: the word's bits (prediction, xor, three levels), its count (three levels),
  // then the counters and the drop.
  logic [1:0] pc2 [32];
  logic [2:0] pc3 [16];
  logic [3:0] pc4 [8];
  logic [3:0] pc4_q [8];
  logic [4:0] pc5 [4];
  logic [5:0] pc6 [2];
  logic [6:0] word_errors;
  always_comb begin
    for (int i = 0; i < 32; i++) pc2[i] = {1'b0, diff[2*i]} + {1'b0, diff[2*i+1]};
    for (int i = 0; i < 16; i++) pc3[i] = {1'b0, pc2[2*i]} + {1'b0, pc2[2*i+1]};
    for (int i = 0; i < 8; i++)  pc4[i] = {1'b0, pc3[2*i]} + {1'b0, pc3[2*i+1]};
    for (int i = 0; i < 4; i++)  pc5[i] = {1'b0, pc4_q[2*i]} + {1'b0, pc4_q[2*i+1]};
    for (int i = 0; i < 2; i++)  pc6[i] = {1'b0, pc5[2*i]} + {1'b0, pc5[2*i+1]};
    word_errors = {1'b0, pc6[0]} + {1'b0, pc6[1]};
  end

  logic word_predicted;
  assign word_predicted = (pred_rx == data) && (data != '0);

  // ---- the checker -----------------------------------------------------------------------------
  // The word's partial counts are registered (pc4_q, with part_q: the word was checked in
  // sync), then its count (err_q, with count_q), then the counters, the block's sum and the drop
  // follow, so that no cycle holds both the prediction and the adds after it. A drop thus comes
  // two words late: the two words after the one that drops the sync are still checked and
  // counted.
  logic [2:0]  blk_words;
  logic [8:0]  blk_errors;
  logic [8:0]  blk_sum;
  logic [6:0]  err_q;
  logic        count_q;
  logic        part_q;
  // The counters add at most 64 a cycle: a low byte adder beside an incrementer of the upper
  // bits (carry select), so the carry does not ripple through 32 bits before the saturation.
  logic [8:0]  err_lo_sum;
  logic [23:0] err_hi_inc;
  logic [31:0] errors_next;
  logic [25:0] bits_words_inc;
  logic [31:0] bits_next;

  assign blk_sum    = blk_errors + {2'd0, err_q};
  assign err_lo_sum  = {1'b0, errors[7:0]} + {2'd0, err_q};
  assign err_hi_inc  = errors[31:8] + 24'd1;
  assign errors_next = !err_lo_sum[8] ? {errors[31:8], err_lo_sum[7:0]}
                     : (&errors[31:8]) ? 32'hffff_ffff : {err_hi_inc, err_lo_sum[7:0]};
  // bits moves by 64: its low 6 bits stay 0 until it saturates.
  assign bits_words_inc = bits[31:6] + 26'd1;
  assign bits_next      = (&bits[31:6]) ? 32'hffff_ffff : {bits_words_inc, bits[5:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist       <= '0;
      in_sync    <= 1'b0;
      prbs_sel_q <= 1'b0;
      blk_words  <= 3'd0;
      blk_errors <= 9'd0;
      err_q      <= 7'd0;
      count_q    <= 1'b0;
      part_q     <= 1'b0;
      for (int i = 0; i < 8; i++) pc4_q[i] <= 4'd0;
      errors     <= 32'd0;
      bits       <= 32'd0;
    end else begin
      prbs_sel_q <= prbs_sel;
      part_q     <= 1'b0;
      count_q    <= part_q;
      err_q      <= word_errors;
      for (int i = 0; i < 8; i++) pc4_q[i] <= pc4[i];
      if (prbs_sel != prbs_sel_q) begin
        // Another sequence: start again.
        in_sync    <= 1'b0;
        blk_words  <= 3'd0;
        blk_errors <= 9'd0;
      end else begin
        if (valid && !in_sync) begin
          hist <= data[N-1:N-H];
          if (word_predicted) begin
            in_sync    <= 1'b1;
            blk_words  <= 3'd0;
            blk_errors <= 9'd0;
          end
        end else if (valid) begin
          hist   <= own[N-1:N-H];
          part_q <= 1'b1;
        end
        // The word before, checked in sync: its block, and the drop.
        if (count_q && in_sync) begin
          blk_words <= blk_words + 3'd1;
          if (blk_words == 3'd7) blk_errors <= 9'd0;
          else                   blk_errors <= blk_sum;
          if (err_q > 7'd32 || (blk_words == 3'd7 && blk_sum > 9'd128)) in_sync <= 1'b0;
        end
      end
      if (clear) begin
        // clear wins over the counting of the same cycle (and the word registered before it).
        errors <= 32'd0;
        bits   <= 32'd0;
      end else if (count_q) begin
        errors <= errors_next;
        bits   <= bits_next;
      end
    end
  end

endmodule
