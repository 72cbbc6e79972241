* codmon_ana: transistor top of the monitor
.include ro_pair.sp
.include lvl_shift.sp
.include ro_sel.sp
.include cnt12.sp
.include tm_drv.sp
.subckt codmon_ana en_n en_p sel_o cnt_gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ test_out vdd_ring vdd vss
XR en_n en_p ring_n ring_p vdd_ring vss ro_pair
* taps from the ring supply up to vdd
XLN ring_n tap_n vdd_ring vdd vss lvl_shift
XLP ring_p tap_p vdd_ring vdd vss lvl_shift
XS tap_n tap_p sel_o rclk vdd vss ro_sel
XC rclk cnt_gate cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss cnt12
XT tm q5 test_out vdd vss tm_drv
* estimated wire, about 20 um of Metal2 from selector to counter
XCW rclk vss cparasitic c=3f
.ends codmon_ana
