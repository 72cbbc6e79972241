* conversion_stall: whole circuit with clk_ref stopped in the N window
.include $ROOT/cells/codmon_ana.sp

vana vdd 0 {vdd}
vio vio 0 {vdd}

* clk_ref, stopped while run is 0
vclkp clk_p 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
vrun  run   0 pwl(0 1 485n 1 485.2n 0 2485n 0 2485.2n 1 3485n 1 3485.2n 0)
bclk  clk_s 0 v = v(clk_p) * v(run)

* pins through 100 ohm, 200 ps edges
vrst  rst_s   0 pwl(0 0 45n 0 45.2n {vdd} 3600n {vdd} 3600.2n 0)
vstart start_s 0 pwl(0 0 100n 0 100.2n {vdd} 160n {vdd} 160.2n 0
+                    3100n 0 3100.2n {vdd} 3160n {vdd} 3160.2n 0)
vsel  sel_s   0 0
vtm   tm_s    0 0
vth   th_s    0 0
rclk  clk_s   clk_ref   100
rrst  rst_s   rst_n     100
rstart start_s start    100
rsel  sel_s   sel       100
rtm   tm_s    test_mode 100
rth   th_s    therm     100

* macro and pad load
Xana en_n en_p sel_o gate cnt_rst tm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 test_out vdd vdd 0 codmon_ana
Cpad test_out 0 0.5p

* q pins, one kit cell input each
Xlq0  lq0  q0  vio 0 sg13g2_buf_1
Xlq1  lq1  q1  vio 0 sg13g2_buf_1
Xlq2  lq2  q2  vio 0 sg13g2_buf_1
Xlq3  lq3  q3  vio 0 sg13g2_buf_1
Xlq4  lq4  q4  vio 0 sg13g2_buf_1
Xlq5  lq5  q5  vio 0 sg13g2_buf_1
Xlq6  lq6  q6  vio 0 sg13g2_buf_1
Xlq7  lq7  q7  vio 0 sg13g2_buf_1
Xlq8  lq8  q8  vio 0 sg13g2_buf_1
Xlq9  lq9  q9  vio 0 sg13g2_buf_1
Xlq10 lq10 q10 vio 0 sg13g2_buf_1
Xlq11 lq11 q11 vio 0 sg13g2_buf_1

* Bridge the inputs at one threshold, vdd/2, because an unknown band would turn one clock
* edge into two posedges in Verilog.
.model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Ain [clk_ref rst_n start sel test_mode therm q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+   [d_clk d_rst d_start d_sel d_tm d_therm d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+    d_q2 d_q1 d_q0] adc_in

* controller in Icarus, ports in declaration order, buses MSB first
* The 200 ps output delay stands for a flop and its output cell; a shorter one makes ngspice
* cut its step at every output change.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codmon_ctrl.vvp"] delay=200p
Actrl [d_clk d_rst d_start d_sel d_tm d_therm d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+      d_q3 d_q2 d_q1 d_q0]
+     [d_en_n d_en_p d_sel_o d_gate d_crst d_tmo d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4
+      d_c3 d_c2 d_c1 d_c0 d_csel d_valid d_done] ctrl

* outputs as 50 ps ramps
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-12
+ t_rise=50p t_fall=50p)
Aout [d_en_n d_en_p d_sel_o d_gate d_crst d_tmo d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4
+     d_c3 d_c2 d_c1 d_c0 d_csel d_valid d_done]
+    [b_en_n b_en_p b_sel_o b_gate b_crst b_tmo code11 code10 code9 code8 code7 code6 code5 code4
+     code3 code2 code1 code0 code_sel valid done] dac_out

* kit output buffers into the macro
Xen_n  en_n     b_en_n  vio 0 sg13g2_buf_2
Xen_p  en_p     b_en_p  vio 0 sg13g2_buf_2
Xsel_o sel_o    b_sel_o vio 0 sg13g2_buf_2
Xgate  gate     b_gate  vio 0 sg13g2_buf_2
Xcrst  cnt_rst  b_crst  vio 0 sg13g2_buf_2
Xtm    tm       b_tmo   vio 0 sg13g2_buf_2
* estimated wires, about 50 um each
XWen_n en_n 0 cparasitic c=8f
XWen_p en_p 0 cparasitic c=8f
XWsel sel_o 0 cparasitic c=8f
XWgate gate 0 cparasitic c=8f
XWrst cnt_rst 0 cparasitic c=8f
XWtm tm 0 cparasitic c=8f

* code pins, a 20 fF route and a SoC input each
Xs0 s0 code0 vio 0 sg13g2_buf_1
Xs1 s1 code1 vio 0 sg13g2_buf_1
Xs2 s2 code2 vio 0 sg13g2_buf_1
Xs3 s3 code3 vio 0 sg13g2_buf_1
Xs4 s4 code4 vio 0 sg13g2_buf_1
Xs5 s5 code5 vio 0 sg13g2_buf_1
Xs6 s6 code6 vio 0 sg13g2_buf_1
Xs7 s7 code7 vio 0 sg13g2_buf_1
Xs8 s8 code8 vio 0 sg13g2_buf_1
Xs9 s9 code9 vio 0 sg13g2_buf_1
Xs10 s10 code10 vio 0 sg13g2_buf_1
Xs11 s11 code11 vio 0 sg13g2_buf_1
Xssel ssel code_sel vio 0 sg13g2_buf_1
Xsval sval valid vio 0 sg13g2_buf_1
Xsdone sdone done vio 0 sg13g2_buf_1
XW0 code0 0 cparasitic c=20f
XW1 code1 0 cparasitic c=20f
XW2 code2 0 cparasitic c=20f
XW3 code3 0 cparasitic c=20f
XW4 code4 0 cparasitic c=20f
XW5 code5 0 cparasitic c=20f
XW6 code6 0 cparasitic c=20f
XW7 code7 0 cparasitic c=20f
XW8 code8 0 cparasitic c=20f
XW9 code9 0 cparasitic c=20f
XW10 code10 0 cparasitic c=20f
XW11 code11 0 cparasitic c=20f
XWsel2 code_sel 0 cparasitic c=20f
XWval valid 0 cparasitic c=20f
XWdone done 0 cparasitic c=20f

.save v(xana.xc.gclk) v(xana.xc.rclk) v(gate) v(en_n) v(rst_n) v(done) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(code_sel) v(valid)
.option method=gear reltol=3e-3
* The level shifters' stack nodes float while both of their PMOS are off, which stops the
* operating point at tt; 1 Tohm from every node to ground moves no figure measurably.
.option rshunt=1e12
.tran 50p 3700n

* first measurement, read 50 ns after done
.meas tran t_done when v(done)={0.5*vdd} rise=1
.meas tran code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=3000n
.meas tran valid find par('v(valid)/vdd') at=3000n
.meas tran code_sel find par('v(code_sel)/vdd') at=3000n
.meas tran done find par('v(done)/vdd') at=3000n
.meas tran ring_on_in_stop find par('v(en_n)/vdd') at=1500n
* reset with clk_ref stopped
.meas tran t_rst when v(rst_n)={0.5*vdd} fall=1
.meas tran t_en_off when v(en_n)={0.5*vdd} fall=last
.meas tran t_ring_last when v(xana.xc.rclk)={0.5*vdd} cross=last
.meas tran rst_to_en_off_ns param='(t_en_off-t_rst)*1e9'
.meas tran rst_to_ring_stop_ns param='(t_ring_last-t_rst)*1e9'
.end
