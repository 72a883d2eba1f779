* A bare transmission gate between A and Y, nfet gate P and pfet gate PB, for the checker's pass-through and pin access cases.
.subckt bare_tg A P PB Y VGND VNB VPB VPWR
*.PININFO A:I P:I PB:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y P A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y PB A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
