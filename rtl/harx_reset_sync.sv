// harx_reset_sync: the reset of one clock domain, asserted asynchronously and released
// synchronously.
//
// rst_n_in low clears both flops at once, whatever the clock does, so every flop of the domain
// is reset even with its clock stopped (fdiv and clk_word stop while the ring is held or the
// dividers are in reset). The release passes through two flops, so the domain leaves reset on a
// clock edge, a whole period after the first flop could have gone metastable: every flop of the
// domain sees the release with a full period of recovery time. NEGEDGE = 1 gives the same on the
// falling edge, for a domain whose flops are on the falling edge (the gearbox's clk_word side).
module harx_reset_sync #(
  parameter bit NEGEDGE = 1'b0
) (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n_out
);

  logic stage;

  if (NEGEDGE) begin : g_neg
    always_ff @(negedge clk or negedge rst_n_in) begin
      if (!rst_n_in) begin
        stage     <= 1'b0;
        rst_n_out <= 1'b0;
      end else begin
        stage     <= 1'b1;
        rst_n_out <= stage;
      end
    end
  end else begin : g_pos
    always_ff @(posedge clk or negedge rst_n_in) begin
      if (!rst_n_in) begin
        stage     <= 1'b0;
        rst_n_out <= 1'b0;
      end else begin
        stage     <= 1'b1;
        rst_n_out <= stage;
      end
    end
  end

endmodule
