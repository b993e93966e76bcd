// no package here
localparam int LOOSE = 1;
