* Test case for the logical-effort module: complex gate 1 of the lecture "Path delay optimization",
* "Solution 1 complex gate 1", Y = !(p2 | c2 & (c1 | p1)), in the lecture's width units times 0.5 um.
* The lecture's schematic is a figure that its text copy leaves out, so this network is one that gives every
* g and p the solution states: nfet widths 1, 2, 2, 2 and pfet widths 6, 3, 6, 6 with a width ratio of 2.
.subckt complex_gate_1_solution_1 c1 c2 p1 p2 Y VGND VNB VPB VPWR
*.PININFO c1:I c2:I p1:I p2:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MN1 Y c2 Z VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN2 Z c1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN3 Z p1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MP0 X p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
MP1 Y c2 X VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MP2 W c1 X VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
MP3 Y p1 W VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
