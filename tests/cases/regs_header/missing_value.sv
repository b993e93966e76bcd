package bad_pkg;
  localparam int OK_A = 1;
  localparam int EMPTY = ;
  localparam int OK_B = 2;
endpackage
