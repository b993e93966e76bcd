// A known-answer package for tools/gen_regs_header.py (tools/test_gen_regs_header.py): every
// literal form the generator reads, one field of each kind, comments and blank lines.
// (This header mentions localparam without being one.)
package good_pkg;

  // ---- a register --------------------------------------------------------
  localparam int REG_ADDR = 32'h05;
  localparam int REG_MODE_LSB = 9;   // a field of two bits
  localparam int REG_MODE_WIDTH = 2;
  localparam int REG_GO_BIT = 31;


  localparam int REG_RESET = 32'h0000_07ff;
  localparam int SMALL_HEX = 'h3f;
  localparam int BIN = 4'b1010;
  localparam int DEC_SIZED = 8'd12;
  localparam int OCT = 6'o17;
  localparam int BIG_DEC = 1_000_000;
  localparam int TOP = 32'hffff_ffff;

endpackage
