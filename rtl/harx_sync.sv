// harx_sync: a two-flip-flop synchroniser for a level (or a Gray-coded vector) entering the
// domain of clk.
//
// Two flops: the first may go metastable on a change near clk's edge and has one clk period to
// resolve before the second samples it; at the logic's clocks (clk_ref 156.25 MHz; fdiv at
// most 379 MHz, 2.64 ns, in the schematic ring's top band at ff during the band search, 310 MHz
// on the drawn ring's extraction; clk_word, twice fdiv, up to 620 MHz on the extraction) a
// period is 1.3 ns or more, far longer than a standard cell's resolution time constant, so two
// flops suffice. A vector may pass only if it
// changes one bit at a time (Gray code) with its bits' paths matched within one period of the
// source clock: each sample is then the old or the new value, never a mix.
// The flops are reset asynchronously (rst_n low) to RESET_VALUE, so q is known while the
// domain's clock is stopped.
module harx_sync #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

endmodule
