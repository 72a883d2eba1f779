* Test case for the placer: the three-input NAND with its middle nfet MN1 narrowed to 0.42 um, so it shares no diffusion with MN0 and MN2.
.subckt case_nand3_narrow A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
