* wc_inv_2 with a diode-connected pfet on Y, so the gate net Y is also a diffusion terminal.
.subckt inv_pfet_diode A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
