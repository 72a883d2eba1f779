* Test case for the placer: a static inverting two-input mux, Y = !(S ? A1 : A0), from a select inverter and an AOI22.
.subckt case_mux2i A0 A1 S Y VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN1 Y A0 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 p1 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP3 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP4 Y S p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
