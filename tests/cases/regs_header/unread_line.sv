package bad_pkg;
  localparam int OK_A = 1;
  typedef logic [3:0] nibble_t;
  localparam int OK_B = 2;
endpackage
