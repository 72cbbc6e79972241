* ctrl_cosim: controller through d_cosim, sequence, capture and test mode

Vdd vdd 0 {vdd}

* pins through 100 ohm, 200 ps edges
Vclk  clk_s  0 PULSE(0 {vdd} 9.9n 200p 200p 9.8n 20n)
Vrst  rst_s  0 PWL(0 0 45n 0 45.2n {vdd})
Vstart start_s 0 PWL(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0
+                    1100n 0 1100.2n {vdd} 1200n {vdd} 1200.2n 0)
Vsel  sel_s  0 PWL(0 0 1060n 0 1060.2n {vdd} 2400n {vdd} 2400.2n 0)
Vtm   tm_s   0 PWL(0 0 2000n 0 2000.2n {vdd} 2800n {vdd} 2800.2n 0)
Vth   th_s   0 0
Rclk  clk_s   clk_ref   100
Rrst  rst_s   rst_n     100
Rstart start_s start    100
Rsel  sel_s   sel       100
Rtm   tm_s    test_mode 100
Rth   th_s    therm     100

* counter stand-in, 200 edges 3.1 ns apart, then a dead ring
Vqs0  qs0  qp0  PWL(0 {vdd} 272n {vdd} 272.2n 0 888.9n 0 889.1n {vdd})
Vqp0  qp0  0    PULSE(0 {vdd} 275.1n 200p 200p 2.9n 6.2n 99)
Vqs1  qs1  qp1  PWL(0 {vdd} 272n {vdd} 272.2n 0 885.8n 0 886.0n {vdd})
Vqp1  qp1  0    PULSE(0 {vdd} 278.2n 200p 200p 6.0n 12.4n 49)
Vqs2  qs2  qp2  PWL(0 {vdd} 272n {vdd} 272.2n 0 879.6n 0 879.8n {vdd})
Vqp2  qp2  0    PULSE(0 {vdd} 284.4n 200p 200p 12.2n 24.8n 24)
Vqs3  qs3  qp3  PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqp3  qp3  0    PULSE(0 {vdd} 296.8n 200p 200p 24.6n 49.6n 12)
Vqs4  qs4  qp4  PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqp4  qp4  0    PULSE(0 {vdd} 321.6n 200p 200p 49.4n 99.2n 6)
Vqs5  qs5  qp5  PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqp5  qp5  0    PULSE(0 {vdd} 371.2n 200p 200p 99.0n 198.4n 3)
Vqs6  qs6  qp6  PWL(0 {vdd} 272n {vdd} 272.2n 0 867.2n 0 867.4n {vdd})
Vqp6  qp6  0    PULSE(0 {vdd} 470.4n 200p 200p 198.2n 396.8n 1)
Vqs7  qs7  0    PWL(0 {vdd} 272n {vdd} 272.2n 0 668.8n 0 669.0n {vdd})
Vqs8  qs8  0    PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqs9  qs9  0    PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqs10 qs10 0    PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Vqs11 qs11 0    PWL(0 {vdd} 272n {vdd} 272.2n 0 1150.5n 0 1150.7n {vdd})
Rq0  qs0  q0  100
Rq1  qs1  q1  100
Rq2  qs2  q2  100
Rq3  qs3  q3  100
Rq4  qs4  q4  100
Rq5  qs5  q5  100
Rq6  qs6  q6  100
Rq7  qs7  q7  100
Rq8  qs8  q8  100
Rq9  qs9  q9  100
Rq10 qs10 q10 100
Rq11 qs11 q11 100
* q pins, one kit cell input each
Xlq0  lq0  q0  vdd 0 sg13g2_buf_1
Xlq1  lq1  q1  vdd 0 sg13g2_buf_1
Xlq2  lq2  q2  vdd 0 sg13g2_buf_1
Xlq3  lq3  q3  vdd 0 sg13g2_buf_1
Xlq4  lq4  q4  vdd 0 sg13g2_buf_1
Xlq5  lq5  q5  vdd 0 sg13g2_buf_1
Xlq6  lq6  q6  vdd 0 sg13g2_buf_1
Xlq7  lq7  q7  vdd 0 sg13g2_buf_1
Xlq8  lq8  q8  vdd 0 sg13g2_buf_1
Xlq9  lq9  q9  vdd 0 sg13g2_buf_1
Xlq10 lq10 q10 vdd 0 sg13g2_buf_1
Xlq11 lq11 q11 vdd 0 sg13g2_buf_1

* Bridge the inputs at one threshold, vdd/2, because an unknown band would turn one clock
* edge into two posedges in Verilog.
.model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Ain [clk_ref rst_n start sel test_mode therm q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+   [d_clk d_rst d_start d_sel d_tm d_therm d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+    d_q2 d_q1 d_q0] adc_in

* controller in Icarus, ports in declaration order, buses MSB first
* Keep capitals out of the project's path, because ngspice 45 folds this line to lower case,
* the sim_args path included, and Icarus then cannot open its input file.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codmon_ctrl.vvp"]
+ delay=10p
Actrl [d_clk d_rst d_start d_sel d_tm d_therm d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+      d_q3 d_q2 d_q1 d_q0]
+     [d_en_n d_en_p d_sel_o d_gate d_crst d_tmo d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4
+      d_c3 d_c2 d_c1 d_c0 d_csel d_valid d_done] ctrl

* outputs as 50 ps ramps
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-12
+ t_rise=50p t_fall=50p)
Aout [d_en_n d_en_p d_sel_o d_gate d_crst d_tmo d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4
+     d_c3 d_c2 d_c1 d_c0 d_csel d_valid d_done]
+    [b_en_n b_en_p b_sel_o b_gate b_crst b_tmo b_c11 b_c10 b_c9 b_c8 b_c7 b_c6 b_c5 b_c4
+     b_c3 b_c2 b_c1 b_c0 b_csel b_valid b_done] dac_out

* kit output buffers
Xen_n    en_n     b_en_n  vdd 0 sg13g2_buf_2
Xen_p    en_p     b_en_p  vdd 0 sg13g2_buf_2
Xsel_o   sel_o    b_sel_o vdd 0 sg13g2_buf_2
Xgate    cnt_gate b_gate  vdd 0 sg13g2_buf_2
Xcrst    cnt_rst  b_crst  vdd 0 sg13g2_buf_2
Xtm      tm       b_tmo   vdd 0 sg13g2_buf_2
Xc0      code0    b_c0    vdd 0 sg13g2_buf_2
Xc1      code1    b_c1    vdd 0 sg13g2_buf_2
Xc2      code2    b_c2    vdd 0 sg13g2_buf_2
Xc3      code3    b_c3    vdd 0 sg13g2_buf_2
Xc4      code4    b_c4    vdd 0 sg13g2_buf_2
Xc5      code5    b_c5    vdd 0 sg13g2_buf_2
Xc6      code6    b_c6    vdd 0 sg13g2_buf_2
Xc7      code7    b_c7    vdd 0 sg13g2_buf_2
Xc8      code8    b_c8    vdd 0 sg13g2_buf_2
Xc9      code9    b_c9    vdd 0 sg13g2_buf_2
Xc10     code10   b_c10   vdd 0 sg13g2_buf_2
Xc11     code11   b_c11   vdd 0 sg13g2_buf_2
Xcsel    code_sel b_csel  vdd 0 sg13g2_buf_2
Xvalid   valid    b_valid vdd 0 sg13g2_buf_2
Xdone    done     b_done  vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(start) v(sel) v(test_mode) v(en_n) v(en_p) v(sel_o) v(cnt_gate) v(cnt_rst) v(tm)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code_sel) v(valid) v(done)
.tran 200p 2900n

* N measurement timing
.meas tran t_gate1 trig v(cnt_gate) val={0.5*vdd} rise=1 targ v(cnt_gate) val={0.5*vdd} fall=1
.meas tran t_rst_gate1 trig v(cnt_rst) val={0.5*vdd} fall=1 td=200n
+ targ v(cnt_gate) val={0.5*vdd} rise=1
.meas tran t_ring1 trig v(en_n) val={0.5*vdd} rise=1 targ v(en_n) val={0.5*vdd} fall=1
.meas tran t_done_rise trig v(cnt_gate) val={0.5*vdd} fall=1 targ v(done) val={0.5*vdd} rise=1
.meas tran gate_ns param='t_gate1*1e9'
.meas tran rst_to_gate_ns param='t_rst_gate1*1e9'
.meas tran ring_on_ns param='t_ring1*1e9'
.meas tran gate_to_done_ns param='t_done_rise*1e9'
* capture register after each measurement
.meas tran m1_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=1000n
.meas tran m1_code_sel find par('v(code_sel)/vdd') at=1000n
.meas tran m1_valid find par('v(valid)/vdd') at=1000n
.meas tran m1_done find par('v(done)/vdd') at=1000n
.meas tran m2_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=1990n
.meas tran m2_code_sel find par('v(code_sel)/vdd') at=1990n
.meas tran m2_valid find par('v(valid)/vdd') at=1990n
.meas tran m2_done find par('v(done)/vdd') at=1990n
* P measurement timing
.meas tran t_done_fall trig v(start) val={0.5*vdd} rise=2 targ v(done) val={0.5*vdd} fall=1
.meas tran t_gate2 trig v(cnt_gate) val={0.5*vdd} rise=2 targ v(cnt_gate) val={0.5*vdd} fall=2
.meas tran done_fall_ns param='t_done_fall*1e9'
.meas tran done_fall_cycles param='t_done_fall/20n'
.meas tran gate2_ns param='t_gate2*1e9'
* test-mode entry
.meas tran t_tm_on trig v(test_mode) val={0.5*vdd} rise=1 targ v(tm) val={0.5*vdd} rise=1
.meas tran t_tm_gate trig v(test_mode) val={0.5*vdd} rise=1
+ targ v(cnt_gate) val={0.5*vdd} rise=3
.meas tran tm_on_ns param='t_tm_on*1e9'
.meas tran tm_gate_ns param='t_tm_gate*1e9'
.meas tran tm_gate_cycles param='t_tm_gate/20n'
* sel change in test mode
.meas tran t_sel_en_n trig v(sel) val={0.5*vdd} fall=1 targ v(en_n) val={0.5*vdd} rise=2
.meas tran t_sel_en_p trig v(sel) val={0.5*vdd} fall=1 targ v(en_p) val={0.5*vdd} fall=2
.meas tran t_sel_rst_gate trig v(cnt_rst) val={0.5*vdd} fall=1 td=2400n
+ targ v(cnt_gate) val={0.5*vdd} rise=4
.meas tran t_sel_gate trig v(sel) val={0.5*vdd} fall=1 targ v(cnt_gate) val={0.5*vdd} rise=4
.meas tran sel_en_n_on_ns param='t_sel_en_n*1e9'
.meas tran sel_en_p_off_ns param='t_sel_en_p*1e9'
.meas tran sel_rst_to_gate_ns param='t_sel_rst_gate*1e9'
.meas tran sel_gate_ns param='t_sel_gate*1e9'
.meas tran sel_gate_cycles param='t_sel_gate/20n'
* test-mode exit
.meas tran t_tm_off trig v(test_mode) val={0.5*vdd} fall=1 targ v(tm) val={0.5*vdd} fall=1
.meas tran t_tm_ring_off trig v(test_mode) val={0.5*vdd} fall=1
+ targ v(en_n) val={0.5*vdd} fall=2
.meas tran tm_off_ns param='t_tm_off*1e9'
.meas tran tm_ring_off_ns param='t_tm_ring_off*1e9'
.meas tran m3_gate find par('v(cnt_gate)/vdd') at=2890n
.meas tran m3_done find par('v(done)/vdd') at=2890n
.end
