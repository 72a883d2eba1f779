* wc_cmux_tg: carry select, Y = P ? CI : A, two transmission gates, legal when PB = !P.
* Each gate is sized as le/carry.params sizes the carry path's pass gates, one finger of each wc_inv_2 device:
* nfet W = 0.65 um and pfet W = 1.00 um at L = 0.15 um, the full widths of the template's tiers.
.subckt wc_cmux_tg A CI P PB Y VGND VNB VPB VPWR
*.PININFO A:I CI:I P:I PB:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y P CI VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y PB CI VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN1 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y P A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
