package bad_pkg;
  localparam int OK_A = 1;
  localparam int WIDE = 4'h1f;
  localparam int OK_B = 2;
endpackage
