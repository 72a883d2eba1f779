// wc_cmux_tg: carry select, Y = P ? CI : A, legal when PB = !P. Hand-written
// functional model, without delays: `weft specify` (src/char) adds the specify
// block from the Liberty. P equal to PB is an illegal select, for which the
// model gives x.
`timescale 1ns / 1ps
module wc_cmux_tg (A, CI, P, PB, Y, VGND, VNB, VPB, VPWR);
  input A, CI, P, PB;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = (P === ~PB) ? (P ? CI : A) : 1'bx;
endmodule
