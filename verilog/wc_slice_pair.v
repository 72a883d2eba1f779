// wc_slice_pair: bits 0 and 1 of wc_carry8 abutted, a two-bit ripple-carry
// adder. Functional model of the ports.
`timescale 1ns / 1ps
module wc_slice_pair (A, B, CI, CO, S, VGND, VPWR);
  input [1:0] A, B;
  input CI;
  output CO;
  output [1:0] S;
  inout VGND, VPWR;
  assign {CO, S} = A + B + CI;
endmodule
