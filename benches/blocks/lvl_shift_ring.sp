* lvl_shift ring bench: ring frequency with and without the shifter
.include $ROOT/cells/ro_pair.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
.include $ROOT/cells/tff.sp
.include $ROOT/cells/lvl_shift.sp
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 1n 0 1.2n {vdd})
ren_n en_s en_n 100
ren_p en_s en_p 100
rsel_n 0 sel_n 100
rsel_p vdd sel_p 100
rgate vdd gate 100
rrst 0 rst 100

* pair with a shifter on each tap
Xls en_n en_p ring_n ring_p vdd 0 ro_pair
Xlsh_n ring_n tap_n vdd vdd 0 lvl_shift
Xlsh_p ring_p tap_p vdd vdd 0 lvl_shift
Xsel_n tap_n 0 sel_n rclk_n vdd 0 ro_sel
Xicg_n rclk_n gate gclk_n vdd 0 icg
Xff_n gclk_n rst q0_n q0b_n vdd 0 tff
Xsel_p vdd tap_p sel_p rclk_p vdd 0 ro_sel
Xicg_p rclk_p gate gclk_p vdd 0 icg
Xff_p gclk_p rst q0_p q0b_p vdd 0 tff

* pair with the taps on the selectors, as model_ring
Xref en_n en_p ref_n ref_p vdd 0 ro_pair
Xrsel_n ref_n 0 sel_n rrclk_n vdd 0 ro_sel
Xricg_n rrclk_n gate rgclk_n vdd 0 icg
Xrff_n rgclk_n rst rq0_n rq0b_n vdd 0 tff
Xrsel_p vdd ref_p sel_p rrclk_p vdd 0 ro_sel
Xricg_p rrclk_p gate rgclk_p vdd 0 icg
Xrff_p rgclk_p rst rq0_p rq0b_p vdd 0 tff
.save v(ring_n) v(ring_p) v(ref_n) v(ref_p)

* 5 ps step: both pairs share every time point
.option method=trap klu reltol=1e-4
.tran 5p 30n
.csparam vmid = {vdd/2}
.control
run
meas tran t_n0 when v(ring_n)=$&vmid fall=3
meas tran t_n1 when v(ring_n)=$&vmid fall=18
meas tran t_p0 when v(ring_p)=$&vmid fall=3
meas tran t_p1 when v(ring_p)=$&vmid fall=18
meas tran r_n0 when v(ref_n)=$&vmid fall=3
meas tran r_n1 when v(ref_n)=$&vmid fall=18
meas tran r_p0 when v(ref_p)=$&vmid fall=3
meas tran r_p1 when v(ref_p)=$&vmid fall=18
let f_n_mhz = 15 / (t_n1 - t_n0) / 1e6
let f_p_mhz = 15 / (t_p1 - t_p0) / 1e6
let f_n_ref_mhz = 15 / (r_n1 - r_n0) / 1e6
let f_p_ref_mhz = 15 / (r_p1 - r_p0) / 1e6
let shift_n_pct = (f_n_mhz / f_n_ref_mhz - 1) * 100
let shift_p_pct = (f_p_mhz / f_p_ref_mhz - 1) * 100
print f_n_mhz f_n_ref_mhz shift_n_pct f_p_mhz f_p_ref_mhz shift_p_pct
.endc
.end
