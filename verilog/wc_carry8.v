// wc_carry8: the 8-bit ripple-carry adder of eight slices and the carry-out
// driver. Functional model of the ports.
`timescale 1ns / 1ps
module wc_carry8 (A, B, CI, CO, S, VGND, VPWR);
  input [7:0] A, B;
  input CI;
  output CO;
  output [7:0] S;
  inout VGND, VPWR;
  assign {CO, S} = A + B + CI;
endmodule
