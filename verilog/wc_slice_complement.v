// wc_slice_complement: one bit of wc_carry8 on a complement carry, with the
// carry restored to true. CI and CO carry the complement in and the true carry
// out. Functional model of the slice's ports.
`timescale 1ns / 1ps
module wc_slice_complement (A, B, CI, CO, S, VGND, VPWR);
  input A, B, CI;
  output CO, S;
  inout VGND, VPWR;
  wire propagate = A ^ B;
  assign CO = propagate ? ~CI : A;
  assign S = propagate ^ ~CI;
endmodule
