package bad_pkg;
  localparam int OK_A = 1;
  localparam int DIGIT = 4'b102;
  localparam int OK_B = 2;
endpackage
