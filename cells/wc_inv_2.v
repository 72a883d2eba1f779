// wc_inv_2: restoring inverter, Y = !A. Hand-written functional model, without
// delays: `weft specify` (src/char) adds the specify block from the Liberty.
`timescale 1ns / 1ps
module wc_inv_2 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
endmodule
