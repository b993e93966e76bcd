package bad_pkg;
  localparam int OK_A = 1;
  localparam int SUM = 1 + 2;
  localparam int OK_B = 2;
endpackage
