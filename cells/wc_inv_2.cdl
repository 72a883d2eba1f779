* wc_inv_2: restoring inverter, Y = !A.
* Sized like sky130_fd_sc_hd__inv_2: two fingers each of nfet W = 0.65 um and pfet W = 1.00 um at L = 0.15 um,
* so the pull-up and pull-down match the kit cell's drive; the pfet is plain 01v8, not hvt.
.subckt wc_inv_2 A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
