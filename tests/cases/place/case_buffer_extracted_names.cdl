* Test case for the placer: a buffer whose inner net carries a name as Magic's extraction writes it.
.subckt case_buffer_extracted_names A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B
MN0 a_38_n19# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 a_38_n19# A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN1 X a_38_n19# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 X a_38_n19# VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
