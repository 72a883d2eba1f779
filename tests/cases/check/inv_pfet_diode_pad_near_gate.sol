# inv_pfet_diode.cdl placed without a solver: inverter in column 1, MP2 in tier 3 column 4 with Y on edge 5 under the pad of Y at half site 10, the pad of A at half site 7, two half sites from MP2's gate, Y on track 12, clear of the pin access of A.
status optimal
objective 6
var width 6
var x_MN0_t0_c1_f0 1
var x_MN1_t1_c1_f0 1
var x_MP0_t2_c1_f0 1
var x_MP1_t3_c1_f0 1
var x_MP2_t3_c4_f0 1
var pad_A_p7 1
var pad_Y_p10 1
var track_Y_k12 1
var li_VGND_b1_s0 1
var li_VGND_b1_s1 1
var li_VPWR_b1_s3 1
var li_VPWR_b1_s4 1
var li_Y_b2_s0 1
var li_Y_b2_s1 1
var li_Y_b2_s2 1
var li_Y_b2_s3 1
var li_Y_b2_s4 1
var li_VPWR_b4_s4 1
var li_Y_b5_s2 1
var li_Y_b5_s3 1
var li_Y_b5_s4 1
