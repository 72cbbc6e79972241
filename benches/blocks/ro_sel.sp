* ro_sel bench: selector edges and the blocked input
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
* 1.3 GHz, the fastest ring
.param T=769.2p
Venv venv 0 {vdd}
Vdut vdut 0 {vdd}

* ring-tap stand-ins, toggling and resting
Vck cki 0 pulse(0 {vdd} 1n 20p 20p {T/2-20p} {T})
Rck cki ckr 100
Xtapb tapb ckr venv 0 sg13g2_inv_2
Xtapa tapa tapb venv 0 sg13g2_inv_2
Xtapz tapz venv venv 0 sg13g2_inv_2

* four copies: each sel, each input blocked
Xs0 sel0 0 venv 0 sg13g2_buf_2
Xs1 sel1 venv venv 0 sg13g2_buf_2
Xgon gon venv venv 0 sg13g2_buf_2
X0 tapa tapz sel0 out0 vdut 0 ro_sel
X1 tapz tapa sel1 out1 vdut 0 ro_sel
X2 tapz tapa sel0 out2 vdut 0 ro_sel
X3 tapa tapz sel1 out3 vdut 0 ro_sel

* clock gate and wire loads
Xg0 out0 gon g0 venv 0 icg
Xg1 out1 gon g1 venv 0 icg
Xg2 out2 gon g2 venv 0 icg
Xg3 out3 gon g3 venv 0 icg
Xw0 out0 0 cparasitic c=5f
Xw1 out1 0 cparasitic c=5f
Xw2 out2 0 cparasitic c=5f
Xw3 out3 0 cparasitic c=5f
Xwg0 g0 0 cparasitic c=4f
Xwg1 g1 0 cparasitic c=4f
Xwg2 g2 0 cparasitic c=4f
Xwg3 g3 0 cparasitic c=4f

.save v(tapa) v(out0) v(out1) v(out2) v(out3) i(vdut)
.tran 10p 10n
.meas tran t_rise_sel0 trig v(out0) val={0.1*vdd} rise=4 targ v(out0) val={0.9*vdd} rise=4
.meas tran t_fall_sel0 trig v(out0) val={0.9*vdd} fall=4 targ v(out0) val={0.1*vdd} fall=4
.meas tran t_rise_sel1 trig v(out1) val={0.1*vdd} rise=4 targ v(out1) val={0.9*vdd} rise=4
.meas tran t_fall_sel1 trig v(out1) val={0.9*vdd} fall=4 targ v(out1) val={0.1*vdd} fall=4
.meas tran t_tpd_sel0 trig v(tapa) val={vdd/2} rise=4 targ v(out0) val={vdd/2} rise=4
.meas tran t_hi_sel0 trig v(out0) val={vdd/2} rise=4 targ v(out0) val={vdd/2} fall=4
.meas tran p2max max v(out2) from=3n to=10n
.meas tran p2min min v(out2) from=3n to=10n
.meas tran p3max max v(out3) from=3n to=10n
.meas tran p3min min v(out3) from=3n to=10n
.meas tran unsel_p_pp_mv param='(p2max-p2min)*1e3'
.meas tran unsel_n_pp_mv param='(p3max-p3min)*1e3'
.meas tran duty_out_pct param='t_hi_sel0/T*100'
.meas tran rise_sel0_ps param='t_rise_sel0*1e12'
.meas tran fall_sel0_ps param='t_fall_sel0*1e12'
.meas tran rise_sel1_ps param='t_rise_sel1*1e12'
.meas tran fall_sel1_ps param='t_fall_sel1*1e12'
.meas tran tpd_sel0_ps param='t_tpd_sel0*1e12'
.end
