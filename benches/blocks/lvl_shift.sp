* lvl_shift bench: edges, delay, duty and rest current
.include $ROOT/cells/lvl_shift.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
* mode supplies of vdd_ring
.param vdd_ring_lo=0.75 vdd_ring_hi=1.0
* 1.9 GHz, 0.9 GHz and 0.7 GHz trains
.param T_fast=526.32p T_duty=1.1111n T_mode=1.4286n
.param n_fast=20 n_duty=10 n_mode=10
Venv venv 0 {vdd}
Vlo vlo 0 {vdd_ring_lo}
Vhi vhi 0 {vdd_ring_hi}

* normal mode at 1.9 GHz, vdd_ring at vdd
Vf fi 0 pulse(0 {vdd} 1n 50p 50p {T_fast/2-50p} {T_fast} {n_fast})
Rf fi in_f 100
Xf in_f out_f venv venv 0 lvl_shift
Xwf out_f 0 cparasitic c=2f
Xsf out_f 0 0 sel_f venv 0 ro_sel
Xgf sel_f venv gclk_f venv 0 icg
Xwsf sel_f 0 cparasitic c=5f

* normal mode at 0.9 GHz
Vd di 0 pulse(0 {vdd} 1n 50p 50p {T_duty/2-50p} {T_duty} {n_duty})
Rd di in_d 100
Xd in_d out_d venv venv 0 lvl_shift
Xwd out_d 0 cparasitic c=2f
Xsd out_d 0 0 sel_d venv 0 ro_sel
Xgd sel_d venv gclk_d venv 0 icg
Xwsd sel_d 0 cparasitic c=5f

* mode at 0.7 GHz, vdd_ring at 0.75 V
Vml mli 0 pulse(0 {vdd_ring_lo} 1n 50p 50p {T_mode/2-50p} {T_mode} {n_mode})
Rml mli in_ml 100
Xml in_ml out_ml vlo venv 0 lvl_shift
Xwml out_ml 0 cparasitic c=2f
Xsml out_ml 0 0 sel_ml venv 0 ro_sel
Xgml sel_ml venv gclk_ml venv 0 icg
Xwsml sel_ml 0 cparasitic c=5f

* mode at 0.7 GHz, vdd_ring at 1.0 V
Vmh mhi 0 pulse(0 {vdd_ring_hi} 1n 50p 50p {T_mode/2-50p} {T_mode} {n_mode})
Rmh mhi in_mh 100
Xmh in_mh out_mh vhi venv 0 lvl_shift
Xwmh out_mh 0 cparasitic c=2f
Xsmh out_mh 0 0 sel_mh venv 0 ro_sel
Xgmh sel_mh venv gclk_mh venv 0 icg
Xwsmh sel_mh 0 cparasitic c=5f

* rest current on own supplies, input low until 8 ns, then high
Vrl_in rli 0 pwl(0 0 8n 0 8.05n {vdd_ring_lo})
Rrl rli in_rl 100
Vrl_ring rl_ring 0 {vdd_ring_lo}
Vrl_vdd rl_vdd 0 {vdd}
Xrl in_rl out_rl rl_ring rl_vdd 0 lvl_shift
Xsrl out_rl 0 0 sel_rl venv 0 ro_sel
Vrh_in rhi 0 pwl(0 0 8n 0 8.05n {vdd_ring_hi})
Rrh rhi in_rh 100
Vrh_ring rh_ring 0 {vdd_ring_hi}
Vrh_vdd rh_vdd 0 {vdd}
Xrh in_rh out_rh rh_ring rh_vdd 0 lvl_shift
Xsrh out_rh 0 0 sel_rh venv 0 ro_sel

* input thresholds at 0.75 V, a 15 ns ramp up and down
Vth thi 0 pwl(0 0 1n 0 16n {vdd_ring_lo} 31n 0)
Rth thi in_th 100
Xth in_th out_th vlo venv 0 lvl_shift
Xsth out_th 0 0 sel_th venv 0 ro_sel

* input charge of one rise, shifter and a bare ro_sel input
Vcs csi 0 pwl(0 0 2n 0 2.05n {vdd})
Rcs csi in_cs 100
Xcs in_cs out_cs venv venv 0 lvl_shift
Xwcs out_cs 0 cparasitic c=2f
Xscs out_cs 0 0 sel_cs venv 0 ro_sel
Vcr cri 0 pwl(0 0 2n 0 2.05n {vdd})
Rcr cri in_cr 100
Xscr in_cr 0 0 sel_cr venv 0 ro_sel

.save v(in_f) v(out_f) v(sel_f) v(in_d) v(out_d) v(sel_d) v(in_ml) v(out_ml) v(sel_ml)
+ v(in_mh) v(out_mh) v(sel_mh) v(in_th) v(out_th) i(Vrl_ring) i(Vrl_vdd) i(Vrh_ring) i(Vrh_vdd) i(Vcs) i(Vcr)
.tran 5p 31n
.csparam vmid = {vdd/2}
.csparam vmid_lo = {vdd_ring_lo/2}
.csparam vmid_hi = {vdd_ring_hi/2}
.csparam vdd = {vdd}
.csparam T_fast = {T_fast}
.csparam T_duty = {T_duty}
.csparam T_mode = {T_mode}
.control
run
let n = length(time)

* rising edges in and out of each train
let h = v(in_f) gt vmid
let edges_in_fast = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(out_f) gt vmid
let edges_out_fast = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(sel_f) gt vmid
let edges_sel_fast = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(in_ml) gt vmid_lo
let edges_in_m075 = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(out_ml) gt vmid
let edges_out_m075 = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(sel_ml) gt vmid
let edges_sel_m075 = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(in_mh) gt vmid_hi
let edges_in_m100 = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(out_mh) gt vmid
let edges_out_m100 = mean(h[1,n-1] gt h[0,n-2])*(n-1)
let h = v(sel_mh) gt vmid
let edges_sel_m100 = mean(h[1,n-1] gt h[0,n-2])*(n-1)

* delays, input midpoint to output midpoint
meas tran t_rise_fast trig v(in_f) val=$&vmid rise=10 targ v(out_f) val=$&vmid rise=10
meas tran t_fall_fast trig v(in_f) val=$&vmid fall=10 targ v(out_f) val=$&vmid fall=10
meas tran t_rise_m075 trig v(in_ml) val=$&vmid_lo rise=6 targ v(out_ml) val=$&vmid rise=6
meas tran t_fall_m075 trig v(in_ml) val=$&vmid_lo fall=6 targ v(out_ml) val=$&vmid fall=6
meas tran t_rise_m100 trig v(in_mh) val=$&vmid_hi rise=6 targ v(out_mh) val=$&vmid rise=6
meas tran t_fall_m100 trig v(in_mh) val=$&vmid_hi fall=6 targ v(out_mh) val=$&vmid fall=6

* duty at the shifter and at the selector
meas tran t_hi_fast trig v(out_f) val=$&vmid rise=10 targ v(out_f) val=$&vmid fall=10
meas tran t_hi_duty trig v(out_d) val=$&vmid rise=6 targ v(out_d) val=$&vmid fall=6
meas tran t_hi_duty_sel trig v(sel_d) val=$&vmid rise=6 targ v(sel_d) val=$&vmid fall=6
meas tran t_hi_m075 trig v(out_ml) val=$&vmid rise=6 targ v(out_ml) val=$&vmid fall=6
meas tran t_hi_m100 trig v(out_mh) val=$&vmid rise=6 targ v(out_mh) val=$&vmid fall=6

* settled levels in the mode, sampled as the input starts to move
let t_high = 1n + 5.5*T_mode
let t_low = 1n + 6*T_mode
meas tran v_hi_m075 find v(out_ml) at=$&t_high
meas tran v_lo_m075 find v(out_ml) at=$&t_low
meas tran v_hi_m100 find v(out_mh) at=$&t_high
meas tran v_lo_m100 find v(out_mh) at=$&t_low

* rest current from both supplies
meas tran irl_lo_ring avg i(Vrl_ring) from=5n to=7.5n
meas tran irl_lo_vdd avg i(Vrl_vdd) from=5n to=7.5n
meas tran irl_hi_ring avg i(Vrl_ring) from=13n to=16n
meas tran irl_hi_vdd avg i(Vrl_vdd) from=13n to=16n
meas tran irh_lo_ring avg i(Vrh_ring) from=5n to=7.5n
meas tran irh_lo_vdd avg i(Vrh_vdd) from=5n to=7.5n
meas tran irh_hi_ring avg i(Vrh_ring) from=13n to=16n
meas tran irh_hi_vdd avg i(Vrh_vdd) from=13n to=16n

* input level at each output crossing
meas tran t_th_rise when v(out_th)=$&vmid rise=1
meas tran t_th_fall when v(out_th)=$&vmid fall=1
meas tran th_rise_m075_v find v(in_th) at=$&t_th_rise
meas tran th_fall_m075_v find v(in_th) at=$&t_th_fall

* input charge
meas tran q_cs integ i(Vcs) from=1.9n to=3n
meas tran q_cr integ i(Vcr) from=1.9n to=3n

let tpd_rise_fast_ps = t_rise_fast*1e12
let tpd_fall_fast_ps = t_fall_fast*1e12
let tpd_rise_m075_ps = t_rise_m075*1e12
let tpd_fall_m075_ps = t_fall_m075*1e12
let tpd_rise_m100_ps = t_rise_m100*1e12
let tpd_fall_m100_ps = t_fall_m100*1e12
let duty_fast_pct = t_hi_fast/T_fast*100
let duty_out_pct = t_hi_duty/T_duty*100
let duty_sel_pct = t_hi_duty_sel/T_duty*100
let duty_m075_pct = t_hi_m075/T_mode*100
let duty_m100_pct = t_hi_m100/T_mode*100
let swing_m075_pct = (v_hi_m075 - v_lo_m075)/vdd*100
let swing_m100_pct = (v_hi_m100 - v_lo_m100)/vdd*100
let i_rest_low_m075_ua = -(irl_lo_ring + irl_lo_vdd)*1e6
let i_rest_high_m075_ua = -(irl_hi_ring + irl_hi_vdd)*1e6
let i_rest_low_m100_ua = -(irh_lo_ring + irh_lo_vdd)*1e6
let i_rest_high_m100_ua = -(irh_hi_ring + irh_hi_vdd)*1e6
let c_in_ff = -q_cs/vdd*1e15
let c_in_sel_ff = -q_cr/vdd*1e15
print edges_in_fast edges_out_fast edges_sel_fast tpd_rise_fast_ps tpd_fall_fast_ps duty_fast_pct
print duty_out_pct duty_sel_pct
print edges_in_m075 edges_out_m075 edges_sel_m075 tpd_rise_m075_ps tpd_fall_m075_ps duty_m075_pct swing_m075_pct
print edges_in_m100 edges_out_m100 edges_sel_m100 tpd_rise_m100_ps tpd_fall_m100_ps duty_m100_pct swing_m100_pct
print i_rest_low_m075_ua i_rest_high_m075_ua i_rest_low_m100_ua i_rest_high_m100_ua
print c_in_ff c_in_sel_ff
.endc
.end
