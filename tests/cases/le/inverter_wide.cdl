* Test case for the logical-effort module: an inverter of 2 um nfet and 4 um pfet, whose resistance on each edge is 0.5 kOhm with the lecture's devices.
.subckt inverter_wide A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends
