\ The placement3 model with net1 forced to zero span, which two devices in
\ different slots cannot meet, so the model is infeasible.
Minimize
 wirelength: 3 span_net1 + 2 span_net2 + 1 column_t1
Subject To
 one_slot_t1: slot_t1_0 + slot_t1_1 + slot_t1_2 = 1
 one_slot_t2: slot_t2_0 + slot_t2_1 + slot_t2_2 = 1
 one_slot_t3: slot_t3_0 + slot_t3_1 + slot_t3_2 = 1
 one_device_0: slot_t1_0 + slot_t2_0 + slot_t3_0 = 1
 one_device_1: slot_t1_1 + slot_t2_1 + slot_t3_1 = 1
 one_device_2: slot_t1_2 + slot_t2_2 + slot_t3_2 = 1
 column_of_t1: column_t1 - 1 slot_t1_1 - 2 slot_t1_2 = 0
 column_of_t2: column_t2 - 1 slot_t2_1 - 2 slot_t2_2 = 0
 column_of_t3: column_t3 - 1 slot_t3_1 - 2 slot_t3_2 = 0
 span_net1_left: span_net1 - column_t1 + column_t2 >= 0
 span_net1_right: span_net1 + column_t1 - column_t2 >= 0
 span_net2_left: span_net2 - column_t2 + column_t3 >= 0
 span_net2_right: span_net2 + column_t2 - column_t3 >= 0
 abut_net1: span_net1 <= 0
Bounds
 0 <= column_t1 <= 2
 0 <= column_t2 <= 2
 0 <= column_t3 <= 2
 0 <= span_net1 <= 2
 0 <= span_net2 <= 2
General
 column_t1 column_t2 column_t3 span_net1 span_net2
Binary
 slot_t1_0 slot_t1_1 slot_t1_2 slot_t2_0 slot_t2_1 slot_t2_2 slot_t3_0 slot_t3_1 slot_t3_2
End
