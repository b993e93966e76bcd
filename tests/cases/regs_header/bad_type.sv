package bad_pkg;
  localparam int OK_A = 1;
  localparam logic [3:0] NIBBLE = 4'h3;
  localparam int OK_B = 2;
endpackage
