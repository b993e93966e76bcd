package open_pkg;
  localparam int A = 1;
