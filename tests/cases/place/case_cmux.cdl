* Test case for the placer: a transmission-gate carry select, Y = P ? CI : A, with both select senses as ports.
.subckt case_cmux A CI P PB Y VGND VNB VPB VPWR
*.PININFO A:I CI:I P:I PB:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y P CI VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y PB CI VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN1 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y P A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
