* Test case for the logical-effort module: the cell of worst_path_b_first.cdl with C listed before B and
* the nets of the two branches swapped in name, so a pick that keeps the first or last path shows.
.subckt worst_path_c_first A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN2 Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MN1 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN0 Y A Z VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MP2 W C VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP1 Y B W VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
