* Test case for the placer: four transmission gates on one select pair, each with its own data input and output.
* Every data and output net joins an nfet under P to a pfet under PB, and a column carries one gate net, so all
* eight nets but one cross between the two runs of gate columns on met1, and the tracks cannot hold them.
.subckt case_four_tgs A1 A2 A3 A4 Y1 Y2 Y3 Y4 P PB VGND VNB VPB VPWR
*.PININFO A1:I A2:I A3:I A4:I Y1:O Y2:O Y3:O Y4:O P:I PB:I VGND:B VNB:B VPB:B VPWR:B
MN1 Y1 P A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y1 PB A1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN2 Y2 P A2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP2 Y2 PB A2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN3 Y3 P A3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 Y3 PB A3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN4 Y4 P A4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP4 Y4 PB A4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
