* Test case for the placer: two outputs that share input A, an inverter Y = !A beside a two-input NAND Z = !(A & B).
.subckt case_inv_nand2 A B Y Z VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O Z:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN1 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
