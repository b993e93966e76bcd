package bad_pkg;
  localparam int OK_A = 1;
  localparam int G_BIT = 32;
  localparam int OK_B = 2;
endpackage
