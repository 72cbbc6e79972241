* codmon_ana: analog macro, ring pair and counter core
.include ro_pair.sp
.include tdc.sp
.subckt codmon_ana en_n en_p sel_o cnt_gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ test_out vdd_ring vdd vss
XR en_n en_p ring_n ring_p vdd_ring vss ro_pair
XC ring_n ring_p sel_o cnt_gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 test_out
+ vdd_ring vdd vss tdc
.ends codmon_ana
