# inv_pfet_diode_pad_on_column.sol with the pad of Y moved from half site 8 to 10, beside MP2's Y column on edge 4, and that column claimed in tier 3 alone, as the first generator drew it.
status optimal
objective 6
var width 6
var x_MN0_t0_c1_f0 1
var x_MN1_t1_c1_f0 1
var x_MP0_t2_c1_f0 1
var x_MP1_t3_c1_f0 1
var x_MP2_t3_c4_f1 1
var pad_A_p2 1
var pad_Y_p10 1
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
var li_Y_b4_s4 1
var li_VPWR_b5_s4 1
