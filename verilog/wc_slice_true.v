// wc_slice_true: one bit of wc_carry8 on a true carry, with the carry restored
// to its complement. Functional model of the slice's ports.
`timescale 1ns / 1ps
module wc_slice_true (A, B, CI, CO, S, VGND, VPWR);
  input A, B, CI;
  output CO, S;
  inout VGND, VPWR;
  wire propagate = A ^ B;
  assign CO = ~(propagate ? CI : A);
  assign S = propagate ^ CI;
endmodule
