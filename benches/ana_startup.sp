* ana_startup: start-up of each ring at the counter's clock input, assembled macro
.include $ROOT/cells/codmon_ana.sp
vdd vdd 0 {vdd}

* N ring 2 to 17 ns with sel_o low, P ring 20 to 35 ns with sel_o high, through 100 ohm
ven_n en_n_s 0 pwl(0 0 2n 0 2.2n {vdd} 17n {vdd} 17.2n 0)
ren_n en_n_s en_n 100
ven_p en_p_s 0 pwl(0 0 20n 0 20.2n {vdd} 35n {vdd} 35.2n 0)
ren_p en_p_s en_p 100
vsel sel_s 0 pwl(0 0 18n 0 18.2n {vdd})
rsel sel_s sel_o 100

* counter preset, gate closed, test pin off
vgate gate_s 0 0
rgate gate_s cnt_gate 100
vrst rst_s 0 {vdd}
rrst rst_s cnt_rst 100
vtm tm_s 0 0
rtm tm_s tm 100

* macro, both supplies on vdd
Xana en_n en_p sel_o cnt_gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 test_out
+ vdd vdd 0 codmon_ana

.save v(vdd) v(en_n) v(en_p) v(sel_o) v(xana.xc.rclk)
* The level shifters' stack nodes float while both of their PMOS are off, which stops the
* operating point; 1 Tohm from every node to ground lets it converge.
.option rshunt=1e12
* 20 ps step: within 0.01 ns of a 10 ps run
.tran 20p 36n
.control
run
let vmid = v(vdd)[0]*0.5
* third rise at the selector's output after each enable
meas tran ton_n trig v(en_n) val=$&vmid rise=1 targ v(xana.xc.rclk) val=$&vmid rise=3 td=2n
meas tran ton_p trig v(en_p) val=$&vmid rise=1 targ v(xana.xc.rclk) val=$&vmid rise=3 td=20n
let t_start_n_ns = ton_n*1e9
let t_start_p_ns = ton_p*1e9
let t_start_ns = t_start_n_ns
if t_start_p_ns > t_start_n_ns
  let t_start_ns = t_start_p_ns
end
print t_start_n_ns
print t_start_p_ns
print t_start_ns
.endc
.end
