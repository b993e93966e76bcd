package bad_pkg;
  localparam int OK_A = 1;
  localparam int F_LSB = 30;
  localparam int F_WIDTH = 4;
  localparam int OK_B = 2;
endpackage
