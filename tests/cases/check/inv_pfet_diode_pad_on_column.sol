# inv_pfet_diode.cdl placed without a solver: inverter in column 1, MP2 in tier 3 column 4 with Y on edge 4, the pad of Y on that edge at half site 8, Y on track 6.
status optimal
objective 6
var width 6
var x_MN0_t0_c1_f0 1
var x_MN1_t1_c1_f0 1
var x_MP0_t2_c1_f0 1
var x_MP1_t3_c1_f0 1
var x_MP2_t3_c4_f1 1
var pad_A_p2 1
var pad_Y_p8 1
var track_Y_k6 1
var li_VGND_b1_s0 1
var li_VGND_b1_s1 1
var li_VPWR_b1_s3 1
var li_VPWR_b1_s4 1
var li_Y_b2_s0 1
var li_Y_b2_s1 1
var li_Y_b2_s2 1
var li_Y_b2_s3 1
var li_Y_b2_s4 1
var li_Y_b4_s2 1
var li_Y_b4_s3 1
var li_Y_b4_s4 1
var li_VPWR_b5_s4 1
