* therm_count: thermometer mode counted in its 64-cycle window
.include $ROOT/cells/codmon_ana.sp

* ring supply of the mode (doc/thermometer.md); the counter core stays on vdd
.param vdd_ring=0.85
vana vdd 0 {vdd}
vring vdd_ring 0 {vdd_ring}

* pins as the controller drives them in the mode, through 100 ohm with 200 ps edges:
* P ring alone, sel high, preset released before the gate opens
ven_p en_p_s 0 pwl(0 0 1n 0 1.2n {vdd})
ren_p en_p_s en_p 100
ren_n 0 en_n 100
rsel vdd sel_o 100
vrst rst_s 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rrst rst_s cnt_rst 100
* gate 1280 ns, 64 cycles of the 20 ns reference, between 50 % points
vgate gate_s 0 pwl(0 0 20n 0 20.2n {vdd} 1300n {vdd} 1300.2n 0)
rgate gate_s gate 100
rtm 0 tm 100

Xana en_n en_p sel_o gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ test_out vdd_ring vdd 0 codmon_ana
Cpad test_out 0 0.5p

* q pins, one kit cell input each (2.3 fF)
XCq0  q0  0 cparasitic c=2.3f
XCq1  q1  0 cparasitic c=2.3f
XCq2  q2  0 cparasitic c=2.3f
XCq3  q3  0 cparasitic c=2.3f
XCq4  q4  0 cparasitic c=2.3f
XCq5  q5  0 cparasitic c=2.3f
XCq6  q6  0 cparasitic c=2.3f
XCq7  q7  0 cparasitic c=2.3f
XCq8  q8  0 cparasitic c=2.3f
XCq9  q9  0 cparasitic c=2.3f
XCq10 q10 0 cparasitic c=2.3f
XCq11 q11 0 cparasitic c=2.3f

.save v(xana.ring_p) v(xana.xc.gclk) v(gate) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11)
* 50 ps step, as in the conversion bench: the code is read against this run's own ring
.option method=trap klu
* the level shifters' stack nodes float at the operating point
.option rshunt=1e12
.tran 50p 1310n
.control
set numdgt=12
run
let ring = v(xana.ring_p)
let gclk = v(xana.xc.gclk)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt ring gclk v(gate) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
