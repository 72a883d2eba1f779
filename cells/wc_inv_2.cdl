* wc_inv_2: restoring inverter, Y = !A, two fingers each of nfet W = 0.65 um and pfet W = 1.00 um at L = 0.15 um.
* The pull-up is plain pfet_01v8, not the hvt device of sky130_fd_sc_hd__inv_2: a one-off FO4 run at tt on extracted
* netlists gave tpLH 0.77 and tpHL 1.04 times the kit cell's, for 186 times its leakage with A high (1.0 nW to 5.4 pW).
.subckt wc_inv_2 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
