* Test case for the placer: three transmission gates on one select pair, each with its own data input and output.
* Six data and output nets cross between the two runs of gate columns, and the cell places.
.subckt case_three_tgs A1 A2 A3 Y1 Y2 Y3 P PB VGND VNB VPB VPWR
*.PININFO A1:I A2:I A3:I Y1:O Y2:O Y3:O P:I PB:I VGND:B VNB:B VPB:B VPWR:B
MN1 Y1 P A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y1 PB A1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN2 Y2 P A2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP2 Y2 PB A2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN3 Y3 P A3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 Y3 PB A3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
