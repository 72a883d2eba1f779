// wc_slice_driver: the carry-out driver of wc_carry8, two inverters in series.
// Functional model of the slice's ports.
`timescale 1ns / 1ps
module wc_slice_driver (CI, CO, VGND, VPWR);
  input CI;
  output CO;
  inout VGND, VPWR;
  assign CO = CI;
endmodule
