* Test case for the logical-effort module: a transmission gate (nfet 1, pfet 2 units of 0.5 um) whose data
* input A the reference inverter drives, the composite stage that the module quotes for a TG input.
.subckt pass_gate A P PB Y VGND VNB VPB VPWR
*.PININFO A:I P:I PB:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y P A VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MP0 Y PB A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
