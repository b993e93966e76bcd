package bad_pkg;
  localparam int OK_A = 1;
  localparam int H_BIT = 3;
  localparam int H_MASK = 8;
  localparam int OK_B = 2;
endpackage
