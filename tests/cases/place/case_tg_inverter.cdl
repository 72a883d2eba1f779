* Test case for the placer: one transmission gate with the inverter that makes its PB.
.subckt case_tg_inverter A P Y VGND VNB VPB VPWR
*.PININFO A:I P:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y P A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y PB A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN1 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 PB P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
