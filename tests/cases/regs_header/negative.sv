package bad_pkg;
  localparam int OK_A = 1;
  localparam int NEG = -1;
  localparam int OK_B = 2;
endpackage
