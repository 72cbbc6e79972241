* codmon_ana: the monitor's transistor top (hand-written): the ring pair, the selector, the
* 12-bit counter with its clock gate, and the test-pin driver. The controller (rtl/codmon_ctrl.sv)
* drives en_n, en_p, sel_o, cnt_gate, cnt_rst and tm, and reads q0..q11.
* Ports: en_n en_p sel_o cnt_gate cnt_rst tm q0..q11 test_out vdd vss.
.include ro_pair.sp
.include ro_sel.sp
.include cnt12.sp
.include tm_drv.sp
.subckt codmon_ana en_n en_p sel_o cnt_gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ test_out vdd vss
XR en_n en_p ring_n ring_p vdd vss ro_pair
XS ring_n ring_p sel_o rclk vdd vss ro_sel
XC rclk cnt_gate cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss cnt12
XT tm q5 test_out vdd vss tm_drv
* Estimated wires: the selected ring's clock, selector to counter, about 20 um of Metal2.
XCW rclk vss cparasitic c=3f
.ends codmon_ana
