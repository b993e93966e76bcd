package bad_pkg;
  localparam int OK_A = 1;
  localparam int TWO_A = 1; localparam int TWO_B = 2;
  localparam int OK_B = 2;
endpackage
