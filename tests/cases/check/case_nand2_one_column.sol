# tests/cases/place/case_nand2.cdl placed without a solver: all four devices in column 1, MN1 (gate B) in tier 0 under MN0 (gate A), MP0 (A) in tier 2 under MP1 (B), the pads of A at half site 2 and B at 6, no track.
status optimal
objective 4
var width 4
var x_MN1_t0_c1_f1 1
var x_MN0_t1_c1_f0 1
var x_MP0_t2_c1_f0 1
var x_MP1_t3_c1_f0 1
var pad_A_p2 1
var pad_B_p6 1
var li_n1_b1_s0 1
var li_n1_b1_s1 1
var li_VGND_b2_s0 1
var li_Y_b2_s1 1
var li_Y_b2_s2 1
var li_Y_b2_s3 1
var li_Y_b2_s4 1
var li_VPWR_b1_s3 1
var li_VPWR_b1_s4 1
