\ Six devices in six slots with twelve weighted two-pin nets.
\ CP-SAT needs about a hundred conflicts to prove the optimum of 67.
Minimize
 wirelength: 7 span_net1 + 2 span_net2 + 6 span_net3 + 9 span_net4 + 2 span_net5 + 2 span_net6 + 9 span_net7 + 2 span_net8 + 1 span_net9 + 7 span_net10 + 1 span_net11 + 5 span_net12 + 1 column_t1
Subject To
 one_slot_t1: slot_t1_0 + slot_t1_1 + slot_t1_2 + slot_t1_3 + slot_t1_4 + slot_t1_5 = 1
 one_slot_t2: slot_t2_0 + slot_t2_1 + slot_t2_2 + slot_t2_3 + slot_t2_4 + slot_t2_5 = 1
 one_slot_t3: slot_t3_0 + slot_t3_1 + slot_t3_2 + slot_t3_3 + slot_t3_4 + slot_t3_5 = 1
 one_slot_t4: slot_t4_0 + slot_t4_1 + slot_t4_2 + slot_t4_3 + slot_t4_4 + slot_t4_5 = 1
 one_slot_t5: slot_t5_0 + slot_t5_1 + slot_t5_2 + slot_t5_3 + slot_t5_4 + slot_t5_5 = 1
 one_slot_t6: slot_t6_0 + slot_t6_1 + slot_t6_2 + slot_t6_3 + slot_t6_4 + slot_t6_5 = 1
 one_device_0: slot_t1_0 + slot_t2_0 + slot_t3_0 + slot_t4_0 + slot_t5_0 + slot_t6_0 = 1
 one_device_1: slot_t1_1 + slot_t2_1 + slot_t3_1 + slot_t4_1 + slot_t5_1 + slot_t6_1 = 1
 one_device_2: slot_t1_2 + slot_t2_2 + slot_t3_2 + slot_t4_2 + slot_t5_2 + slot_t6_2 = 1
 one_device_3: slot_t1_3 + slot_t2_3 + slot_t3_3 + slot_t4_3 + slot_t5_3 + slot_t6_3 = 1
 one_device_4: slot_t1_4 + slot_t2_4 + slot_t3_4 + slot_t4_4 + slot_t5_4 + slot_t6_4 = 1
 one_device_5: slot_t1_5 + slot_t2_5 + slot_t3_5 + slot_t4_5 + slot_t5_5 + slot_t6_5 = 1
 column_of_t1: column_t1 - 1 slot_t1_1 - 2 slot_t1_2 - 3 slot_t1_3 - 4 slot_t1_4 - 5 slot_t1_5 = 0
 column_of_t2: column_t2 - 1 slot_t2_1 - 2 slot_t2_2 - 3 slot_t2_3 - 4 slot_t2_4 - 5 slot_t2_5 = 0
 column_of_t3: column_t3 - 1 slot_t3_1 - 2 slot_t3_2 - 3 slot_t3_3 - 4 slot_t3_4 - 5 slot_t3_5 = 0
 column_of_t4: column_t4 - 1 slot_t4_1 - 2 slot_t4_2 - 3 slot_t4_3 - 4 slot_t4_4 - 5 slot_t4_5 = 0
 column_of_t5: column_t5 - 1 slot_t5_1 - 2 slot_t5_2 - 3 slot_t5_3 - 4 slot_t5_4 - 5 slot_t5_5 = 0
 column_of_t6: column_t6 - 1 slot_t6_1 - 2 slot_t6_2 - 3 slot_t6_3 - 4 slot_t6_4 - 5 slot_t6_5 = 0
 span_net1_left: span_net1 - column_t3 + column_t2 >= 0
 span_net1_right: span_net1 + column_t3 - column_t2 >= 0
 span_net2_left: span_net2 - column_t6 + column_t1 >= 0
 span_net2_right: span_net2 + column_t6 - column_t1 >= 0
 span_net3_left: span_net3 - column_t5 + column_t1 >= 0
 span_net3_right: span_net3 + column_t5 - column_t1 >= 0
 span_net4_left: span_net4 - column_t5 + column_t1 >= 0
 span_net4_right: span_net4 + column_t5 - column_t1 >= 0
 span_net5_left: span_net5 - column_t2 + column_t1 >= 0
 span_net5_right: span_net5 + column_t2 - column_t1 >= 0
 span_net6_left: span_net6 - column_t4 + column_t6 >= 0
 span_net6_right: span_net6 + column_t4 - column_t6 >= 0
 span_net7_left: span_net7 - column_t2 + column_t1 >= 0
 span_net7_right: span_net7 + column_t2 - column_t1 >= 0
 span_net8_left: span_net8 - column_t4 + column_t1 >= 0
 span_net8_right: span_net8 + column_t4 - column_t1 >= 0
 span_net9_left: span_net9 - column_t2 + column_t5 >= 0
 span_net9_right: span_net9 + column_t2 - column_t5 >= 0
 span_net10_left: span_net10 - column_t5 + column_t6 >= 0
 span_net10_right: span_net10 + column_t5 - column_t6 >= 0
 span_net11_left: span_net11 - column_t1 + column_t2 >= 0
 span_net11_right: span_net11 + column_t1 - column_t2 >= 0
 span_net12_left: span_net12 - column_t5 + column_t2 >= 0
 span_net12_right: span_net12 + column_t5 - column_t2 >= 0
Bounds
 0 <= column_t1 <= 5
 0 <= column_t2 <= 5
 0 <= column_t3 <= 5
 0 <= column_t4 <= 5
 0 <= column_t5 <= 5
 0 <= column_t6 <= 5
 0 <= span_net1 <= 5
 0 <= span_net2 <= 5
 0 <= span_net3 <= 5
 0 <= span_net4 <= 5
 0 <= span_net5 <= 5
 0 <= span_net6 <= 5
 0 <= span_net7 <= 5
 0 <= span_net8 <= 5
 0 <= span_net9 <= 5
 0 <= span_net10 <= 5
 0 <= span_net11 <= 5
 0 <= span_net12 <= 5
General
 column_t1 column_t2 column_t3 column_t4 column_t5 column_t6 span_net1 span_net2 span_net3 span_net4 span_net5 span_net6 span_net7 span_net8 span_net9 span_net10 span_net11 span_net12
Binary
 slot_t1_0 slot_t1_1 slot_t1_2 slot_t1_3 slot_t1_4 slot_t1_5 slot_t2_0 slot_t2_1 slot_t2_2 slot_t2_3 slot_t2_4 slot_t2_5 slot_t3_0 slot_t3_1 slot_t3_2 slot_t3_3 slot_t3_4 slot_t3_5 slot_t4_0 slot_t4_1 slot_t4_2 slot_t4_3 slot_t4_4 slot_t4_5 slot_t5_0 slot_t5_1 slot_t5_2 slot_t5_3 slot_t5_4 slot_t5_5 slot_t6_0 slot_t6_1 slot_t6_2 slot_t6_3 slot_t6_4 slot_t6_5
End
