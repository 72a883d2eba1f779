// wc_tap: n-well and substrate ties, no logic.
`timescale 1ns / 1ps
module wc_tap (VGND, VPWR);
  inout VGND, VPWR;
endmodule
