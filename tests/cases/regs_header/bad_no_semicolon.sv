package bad_pkg;
  localparam int OK_A = 1;
  localparam int NO_SEMI = 3
  localparam int OK_B = 2;
endpackage
