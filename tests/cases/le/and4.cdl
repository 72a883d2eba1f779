* Test case for the logical-effort module: the non-inverting gate of the lecture "Path delay optimization",
* "Model for a non-inverting gate", a four-input NAND (nfet 4, pfet 2 units of 0.5 um) driving an inverter with
* twice its input capacitance (nfet 4, pfet 8), for which the lecture gives p = 9 and g = 1/2.
.subckt and4 a b c d Y VGND VNB VPB VPWR
*.PININFO a:I b:I c:I d:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 N a S1 VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MN1 S1 b S2 VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MN2 S2 c S3 VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MN3 S3 d VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MP0 N a VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP1 N b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 N c VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP3 N d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN4 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
MP4 Y N VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends
