* Test case for the logical-effort module: complex gate 1 of the lecture "Path delay optimization",
* "Solution 2 complex gate 1", the same function with the pfet network resized: pfet widths 4, 4, 8, 8 in the
* lecture's units times 0.5 um, so p2 takes half of R and c1 and p1 a quarter each.
.subckt complex_gate_1_solution_2 c1 c2 p1 p2 Y VGND VNB VPB VPWR
*.PININFO c1:I c2:I p1:I p2:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MN1 Y c2 Z VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN2 Z c1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MN3 Z p1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
MP0 X p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP1 Y c2 X VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP2 W c1 X VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
MP3 Y p1 W VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends
