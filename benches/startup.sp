* startup: ring start-up and the stages' levels
.include $ROOT/cells/ro_pair.sp
.include $ROOT/cells/lvl_shift.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
.include $ROOT/cells/tff.sp
vdd vdd 0 {vdd}

* N ring 5 to 35 ns, P ring 40 to 70 ns, through 100 ohm
ven_n en_n_s 0 pwl(0 0 5n 0 5.2n {vdd} 35n {vdd} 35.2n 0)
ren_n en_n_s en_n 100
ven_p en_p_s 0 pwl(0 0 40n 0 40.2n {vdd} 70n {vdd} 70.2n 0)
ren_p en_p_s en_p 100
vsel sel_s 0 pwl(0 0 37n 0 37.2n {vdd})
rsel sel_s sel 100
vgate gate_s 0 0
rgate gate_s gate 100
vrst rst_s 0 {vdd}
rrst rst_s rst 100

* ring pair with its loads
Xdut en_n en_p out_n out_p vdd 0 ro_pair
Xls_n out_n tap_n vdd vdd 0 lvl_shift
Xls_p out_p tap_p vdd vdd 0 lvl_shift
Xsel tap_n tap_p sel rclk vdd 0 ro_sel
Xicg rclk gate gclk vdd 0 icg
Xff gclk rst q0 q0b vdd 0 tff
.save v(vdd) v(en_n) v(en_p) v(out_n) v(out_p) v(xdut.xn.a2) v(xdut.xp.a2) v(xdut.xn.a5)
+ v(xdut.xp.a5)
.tran 10p 72n
.control
run
let vmid = v(vdd)[0]*0.5
let vtop = v(vdd)[0]*0.9
meas tran ton_n trig v(en_n) val=$&vmid rise=1 targ v(out_n) val=$&vtop rise=3
meas tran ton_p trig v(en_p) val=$&vmid rise=1 targ v(out_p) val=$&vtop rise=3
meas tran vol_n min v(xdut.xn.a2) from=15n to=35n
meas tran voh_p max v(xdut.xp.a2) from=50n to=70n
* reshaper inputs, where a lock-up would start
meas tran vol_a5_n min v(xdut.xn.a5) from=15n to=35n
meas tran voh_a5_p max v(xdut.xp.a5) from=50n to=70n
let t_start_ns = ton_n*1e9
print t_start_ns
let t_start_ns = ton_p*1e9
print t_start_ns
let vdd_minus_voh_p = v(vdd)[0] - voh_p
print vdd_minus_voh_p
.endc
.end
