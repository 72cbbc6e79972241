* tdc: counter core alone, every input pulse at 1.9 GHz counted
.include $ROOT/cells/tdc.sp
.param period=520p npulse=40
.param tsrc=2n topen=5n tclose={topen+npulse*period}
.csparam period_s={period}
vana vdd 0 {vdd}

* N tap driven by a kit inverter, the ring's own tap buffer in size
vin in_s 0 pulse({vdd} 0 {tsrc} 30p 30p {period/2-30p} {period})
rin in_s in_r 100
Xsrc ring_n in_r vdd 0 sg13g2_inv_2
rtapp 0 ring_p 100

* controls: N ring selected, preset released, gate through 100 ohm with 40 ps edges
rsel 0 sel 100
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst_r 100
Xrst rst rst_r vdd 0 sg13g2_buf_2
vgate gate_s 0 pwl(0 0 {topen} 0 {topen+40p} {vdd} {tclose} {vdd} {tclose+40p} 0)
rgate gate_s gate 100
rtm 0 tm 100

Xdut ring_n ring_p sel gate rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 test_out vdd vdd 0 tdc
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

.save v(vdd) v(xdut.rclk) v(xdut.gclk) v(gate) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11)
.option method=trap klu
* 1 nA/V on every node: the operating point's floating stack nodes converge at ss
.option rshunt=1e9
.control
* find rclk's phase, then open the gate a tenth of a period after one of its rises, where only
* the clock gate's latch keeps the cut pulse out of the count
tran 10p 6n
let vmid = v(vdd)[0] * 0.5
meas tran trise when v(xdut.rclk)=$&vmid rise=3
let topen = trise + 4.1 * period_s - 20e-12
alterparam topen=$&topen
reset
tran 10p 29n
let rclk = v(xdut.rclk)
let gclk = v(xdut.gclk)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt rclk gclk v(gate) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
