package bad_pkg;
  localparam int OK_A = 1;
  localparam int F_LSB = 3;
  localparam int OK_B = 2;
endpackage
