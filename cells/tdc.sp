* tdc: counter core, from the ring taps to the counter bits and the test pin
.include lvl_shift.sp
.include ro_sel.sp
.include icg.sp
.include tff.sp
.include tm_drv.sp
.subckt tdc ring_n ring_p sel gate rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 test_out
+ vdd_ring vdd vss
* taps from the ring supply up to vdd
XLN ring_n tap_n vdd_ring vdd vss lvl_shift
XLP ring_p tap_p vdd_ring vdd vss lvl_shift

* selector and clock gate
XS tap_n tap_p sel rclk vdd vss ro_sel
XG rclk gate gclk vdd vss icg

* ripple chain, each stage clocked by the bit below
XT0 gclk rst q0 qb0 vdd vss tff
XT1 q0 rst q1 qb1 vdd vss tff
XT2 q1 rst q2 qb2 vdd vss tff
XT3 q2 rst q3 qb3 vdd vss tff
XT4 q3 rst q4 qb4 vdd vss tff
XT5 q4 rst q5 qb5 vdd vss tff
XT6 q5 rst q6 qb6 vdd vss tff
XT7 q6 rst q7 qb7 vdd vss tff
XT8 q7 rst q8 qb8 vdd vss tff
XT9 q8 rst q9 qb9 vdd vss tff
XT10 q9 rst q10 qb10 vdd vss tff
XT11 q10 rst q11 qb11 vdd vss tff

* test pin, from q5
XTM tm q5 test_out vdd vss tm_drv
.ends tdc
