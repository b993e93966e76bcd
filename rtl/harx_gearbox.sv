// harx_gearbox: the 1:4 stages' 32-bit words at clk_word (312.5 MHz) into 64-bit words at
// fdiv (156.25 MHz), with data_valid.
//
// fdiv is clk_word / 2 from the same divider chain (one more harx_cmos_div2), so the two clocks
// never drift apart, but which clk_word edge an fdiv edge follows, and by how much after the
// logic's clock trees, is not known: the crossing must be safe at any phase.
//
// clk_word side (all flops on clk_word's falling edge). harx_demux14's word changes after ck4
// (clk_word) rises and is meant to be read at ck4 falling, the middle of its 3.2 ns; so `lo`
// takes the first word of a pair and the next falling edge writes {word, lo} (the first word in
// bits 31:0, data[0] the earliest bit) into one of two holding registers, hold[0] and hold[1],
// in turn, with a 2-bit pair number `seq`. One clk_word period (T / 2, T = 6.4 ns the fdiv
// period) after each write, the flag `last` takes the index of the register just written.
// Each holding register is thus stable for 2T after its write.
//
// fdiv side (rising edge). harx_sync brings `last` in (last_f). The read index rsel toggles
// every fdiv cycle, and data takes hold[rsel]. Reading hold[last_f] is always safe: last_f is
// `last` sampled two fdiv edges before, and `last` changes T / 2 after the write of the register
// it names, so that register's latest write came between T / 2 and 3T / 2 before the read edge:
// at least T / 2 (3.2 ns) after it and T / 2 before the register's next write, 2T after it.
// Where the sampling edge falls on `last`'s change (the sample may go either way), both choices
// are T / 2 clear. rsel runs on its own, so that jitter near that point cannot move it: when
// rsel has disagreed with last_f for ALIGN_MISSES cycles in a row (at start-up, or if the phase
// ever drifted by T / 2), rsel holds for one cycle, which aligns it; the reads before are still
// clear of the writes, since a drift of T / 2 from the safe middle is needed to disagree.
// data_valid is high in each fdiv cycle whose word carries a new pair number (a hold repeats a
// pair: data_valid low), once rsel has agreed with last_f for ALIGN_MISSES cycles after reset.
// A hold that skips a pair (possible only at a realignment) loses that pair; the checker's
// sync does not depend on it. harx_ctrl resets both sides while the dividers are reset
// (div_rst_n low): the clocks stop then, and a synchroniser would hold a flag from before the
// stop; and until the hand-over (pd_en low): during the band search the ring runs up to twice
// its locked rate, above the rate this block is timed for (flow/harx_ctrl.sdc). An Icarus run of harx_ctrl with fdiv 0.1 to 3.0 ns after clk_word's rising edge (a whole
// clk_word period) read every holding register at least 3.4 ns after its write and 3.4 ns
// before its next one (3T / 4 minus the delay, at the worst delay of 1.4 ns), with no lost or
// repeated pair.
//
// Timing for the flow: hold and seq (clk_word, falling) to data and seq_q (fdiv) are safe by the
// scheme with a max delay of T / 2 = 3.2 ns; `last` into harx_sync is a synchroniser input.
// Sizes: two holding registers are the fewest that leave each pair stable for longer than one
// fdiv period; the 2-bit pair number tells a repeated pair from a new one; ALIGN_MISSES = 4
// needs four consistent samples before a realignment (2-bit counter).
module harx_gearbox #(
  parameter int ALIGN_MISSES = 4
) (
  // clk_word side
  input  logic        clk_word,
  input  logic        rst_word_n,   // released on clk_word's falling edge
  input  logic [31:0] word,
  // fdiv side
  input  logic        fdiv,
  input  logic        rst_fdiv_n,
  output logic [63:0] data,
  output logic        data_valid
);

  localparam int MISS_BITS = $clog2(ALIGN_MISSES);

  // ---- clk_word side ---------------------------------------------------------------------------
  logic        half;        // 0: the next word is a pair's first, 1: its second
  logic [31:0] lo;
  logic [63:0] hold0;
  logic [63:0] hold1;
  logic [1:0]  seq0;
  logic [1:0]  seq1;
  logic [1:0]  pair_no;
  logic        wsel;        // the holding register that the next pair goes to
  logic        last;        // the holding register written last
  logic        wr0;         // the next falling edge writes hold0 (registered: a clean enable
  logic        wr1;         // for 66 flops each, decided one clk_word period ahead)

  always_ff @(negedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      half    <= 1'b0;
      lo      <= 32'd0;
      hold0   <= 64'd0;
      hold1   <= 64'd0;
      seq0    <= 2'd0;
      seq1    <= 2'd0;
      pair_no <= 2'd0;
      wsel    <= 1'b0;
      last    <= 1'b1;
      wr0     <= 1'b0;
      wr1     <= 1'b0;
    end else begin
      half <= ~half;
      // The edge after a first word (half = 0 now) writes the pair into hold[wsel].
      wr0  <= !half && !wsel;
      wr1  <= !half && wsel;
      if (!half) begin
        lo   <= word;
        last <= ~wsel;       // one clk_word period after the write of hold[~wsel]
      end else begin
        pair_no <= pair_no + 2'd1;
        wsel    <= ~wsel;
      end
      if (wr0) begin
        hold0 <= {word, lo};
        seq0  <= pair_no + 2'd1;
      end
      if (wr1) begin
        hold1 <= {word, lo};
        seq1  <= pair_no + 2'd1;
      end
    end
  end

  // ---- fdiv side -------------------------------------------------------------------------------
  logic                 last_f;
  logic                 rsel;
  logic [MISS_BITS-1:0] misses;
  logic [MISS_BITS-1:0] agrees;
  logic                 aligned;
  logic [1:0]           seq_rd;
  logic [1:0]           seq_q;

  harx_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) u_last_sync (
    .clk   (fdiv),
    .rst_n (rst_fdiv_n),
    .d     (last),
    .q     (last_f)
  );

  assign seq_rd = rsel ? seq1 : seq0;

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) begin
      rsel       <= 1'b0;
      misses     <= '0;
      agrees     <= '0;
      aligned    <= 1'b0;
      seq_q      <= 2'd0;
      data       <= 64'd0;
      data_valid <= 1'b0;
    end else begin
      data       <= rsel ? hold1 : hold0;
      seq_q      <= seq_rd;
      data_valid <= aligned && (seq_rd != seq_q);
      if (rsel == last_f) begin
        rsel   <= ~rsel;
        misses <= '0;
        if (agrees == MISS_BITS'(ALIGN_MISSES - 1)) aligned <= 1'b1;
        else                                        agrees  <= agrees + 1'b1;
      end else if (misses == MISS_BITS'(ALIGN_MISSES - 1)) begin
        rsel   <= rsel;          // realign: read the same register once more
        misses <= '0;
        agrees <= '0;
      end else begin
        rsel   <= ~rsel;
        misses <= misses + 1'b1;
        agrees <= '0;
      end
    end
  end

endmodule
