* tm_drv bench: test pin into the pad at 13 MHz
.include $ROOT/cells/tm_drv.sp
.param T=76.92n
Venv venv 0 {vdd}
Vdut vdut 0 {vdd}

* q5 from a flip-flop output stand-in
Vq cqi 0 pulse({vdd} 0 5n 100p 100p {T/2-100p} {T})
Rq cqi cqr 100
Xq5 q5 cqr venv 0 sg13g2_inv_1
Xwq q5 0 cparasitic c=4f

* tm high until 170 ns, then the resting current
Vtm tmi 0 pwl(0 {vdd} 170n {vdd} 170.2n 0)
Rtm tmi tmr 100
Xtm tm tmr venv 0 sg13g2_buf_2

X1 tm q5 tout vdut 0 tm_drv
Cpad tout 0 0.5p
.save v(q5) v(tout) i(vdut)
.tran 100p 200n
.meas tran t_rise trig v(tout) val={0.1*vdd} rise=1 targ v(tout) val={0.9*vdd} rise=1
.meas tran t_fall trig v(tout) val={0.9*vdd} fall=1 targ v(tout) val={0.1*vdd} fall=1
.meas tran t_tpd_rise trig v(q5) val={vdd/2} rise=1 targ v(tout) val={vdd/2} rise=1
.meas tran t_tpd_fall trig v(q5) val={vdd/2} fall=1 targ v(tout) val={vdd/2} fall=1
.meas tran irest avg i(vdut) from=180n to=195n
.meas tran i_rest_ua param='-irest*1e6'
.meas tran rise_ns param='t_rise*1e9'
.meas tran fall_ns param='t_fall*1e9'
.meas tran tpd_rise_ns param='t_tpd_rise*1e9'
.meas tran tpd_fall_ns param='t_tpd_fall*1e9'
.end
