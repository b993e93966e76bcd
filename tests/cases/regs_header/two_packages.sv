package one_pkg;
  localparam int A = 1;
endpackage
package two_pkg;
  localparam int B = 1;
endpackage
