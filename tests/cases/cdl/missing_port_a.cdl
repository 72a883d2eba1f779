* wc_inv_2 with A dropped from the .subckt line; the reader must refuse it.
* The gates of every device still use A, which nothing drives.
.subckt wc_inv_2 Y VGND VNB VPB VPWR
*.PININFO Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
