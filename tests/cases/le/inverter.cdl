* Test case for the logical-effort module: the lecture's reference inverter, nfet 1 and pfet 2 units of 0.5 um.
.subckt inverter A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
