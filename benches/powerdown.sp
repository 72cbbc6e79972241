* powerdown: supply current with both rings off
.include $ROOT/cells/codmon_ana.sp
vana vdd 0 {vdd}
vio vio 0 {vdd}

* one short N measurement, then every input low
ven_n en_n_s 0 pwl(0 0 10n 0 10.2n {vdd} 170n {vdd} 170.2n 0)
ren_n en_n_s en_n 100
ven_p en_p_s 0 0
ren_p en_p_s en_p 100
vsel sel_s 0 0
rsel sel_s sel_o 100
vgate gate_s 0 pwl(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0)
rgate gate_s gate 100
vrst rst_s 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rrst rst_s rst 100
vtm tm_s 0 0
rtm tm_s tm 100

Xana en_n en_p sel_o gate rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 tout vdd vdd 0 codmon_ana

* code bits into kit cell inputs, test pin into the pad
Xl0 l0 q0 vio 0 sg13g2_buf_1
Xl1 l1 q1 vio 0 sg13g2_buf_1
Xl2 l2 q2 vio 0 sg13g2_buf_1
Xl3 l3 q3 vio 0 sg13g2_buf_1
Xl4 l4 q4 vio 0 sg13g2_buf_1
Xl5 l5 q5 vio 0 sg13g2_buf_1
Xl6 l6 q6 vio 0 sg13g2_buf_1
Xl7 l7 q7 vio 0 sg13g2_buf_1
Xl8 l8 q8 vio 0 sg13g2_buf_1
Xl9 l9 q9 vio 0 sg13g2_buf_1
Xl10 l10 q10 vio 0 sg13g2_buf_1
Xl11 l11 q11 vio 0 sg13g2_buf_1
Cpad tout 0 0.5p
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vana)

* 50 ps step: no figure rests on the ring's frequency
.tran 50p 300n
.control
run
meas tran iavg avg i(vana) from=250n to=300n
let i_off_ua = -iavg*1e6
print i_off_ua
meas tran q0_held find v(q0) at=299n
meas tran q6_held find v(q6) at=299n
.endc
.end
