* model_ring: both rings free-running through their first counter stages
.include $ROOT/cells/ro_pair.sp
.include $ROOT/cells/lvl_shift.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
.include $ROOT/cells/tff.sp
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 1n 0 1.2n {vdd})
ren_n en_s en_n 100
ren_p en_s en_p 100
rsel_n 0 sel_n 100
rsel_p vdd sel_p 100
rgate vdd gate 100
rrst 0 rst 100
Xdut en_n en_p ring_n ring_p vdd 0 ro_pair
* N path
Xls_n ring_n tap_n vdd vdd 0 lvl_shift
Xsel_n tap_n 0 sel_n rclk_n vdd 0 ro_sel
Xicg_n rclk_n gate gclk_n vdd 0 icg
Xff_n gclk_n rst q0_n q0b_n vdd 0 tff
* P path
Xls_p ring_p tap_p vdd vdd 0 lvl_shift
Xsel_p vdd tap_p sel_p rclk_p vdd 0 ro_sel
Xicg_p rclk_p gate gclk_p vdd 0 icg
Xff_p gclk_p rst q0_p q0b_p vdd 0 tff
.save v(ring_n) v(ring_p) v(q0_n) v(q0_p)
* Same integration and step as the code bench, so that both share the step's error
.option method=trap klu reltol=5e-3 vntol=1e-4 abstol=1e-10
.tran 20p 30n
.csparam vmid = {vdd/2}
.control
run
meas tran t_n0 when v(ring_n)=$&vmid fall=3
meas tran t_n1 when v(ring_n)=$&vmid fall=13
meas tran t_p0 when v(ring_p)=$&vmid fall=3
meas tran t_p1 when v(ring_p)=$&vmid fall=13
meas tran s_n0 when v(q0_n)=$&vmid fall=2
meas tran s_n1 when v(q0_n)=$&vmid fall=6
meas tran s_p0 when v(q0_p)=$&vmid fall=2
meas tran s_p1 when v(q0_p)=$&vmid fall=6
let f_n = 10 / (t_n1 - t_n0)
let f_p = 10 / (t_p1 - t_p0)
let f_q0_n = 4 / (s_n1 - s_n0)
let f_q0_p = 4 / (s_p1 - s_p0)
print f_n f_p f_q0_n f_q0_p
.endc
.end
