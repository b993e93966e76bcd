package bad_pkg;
  localparam int OK_A = 1;
  localparam int HUGE = 4294967296;
  localparam int OK_B = 2;
endpackage
