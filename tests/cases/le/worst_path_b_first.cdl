* Test case for the logical-effort module: Y = !(A & (B | C)), where A's pull-down continues through B
* (1.0 um) or through C (0.5 um); the worst path runs through C. B is listed before C here.
.subckt worst_path_b_first A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A Z VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN1 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN2 Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y B W VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP2 W C VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends
