// wc_xor2_tg: sum cell, Y = A ^ B. Hand-written functional model, without
// delays: `weft specify` (src/char) adds the specify block from the Liberty.
`timescale 1ns / 1ps
module wc_xor2_tg (A, B, Y, VGND, VNB, VPB, VPWR);
  input A, B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = A ^ B;
endmodule
