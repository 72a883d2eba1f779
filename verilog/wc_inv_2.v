// wc_inv_2: restoring inverter, Y = !A. Functional model; the specify delays
// come with characterisation.
`timescale 1ns / 1ps
module wc_inv_2 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
endmodule
