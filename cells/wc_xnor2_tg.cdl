* wc_xnor2_tg: propagate cell, Y = !(A ^ B). Two transmission gates select by B: A passes when B is high and
* AB = !A when B is low. Inverters make AB and the select's complement BB. Sized as one finger of wc_inv_2,
* nfet W = 0.65 um and pfet W = 1.00 um at L = 0.15 um, so every device of a kind fills its tier and shares diffusion.
.subckt wc_xnor2_tg A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN1 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN2 Y B A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP2 Y BB A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN3 Y BB AB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 Y B AB VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
