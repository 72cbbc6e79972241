* conversion: whole circuit, one N and one P measurement
.include $ROOT/cells/codmon_ana.sp

vana vdd 0 {vdd}
vio vio 0 {vdd}

* pins through 100 ohm, 200 ps edges
vclk  clk_s   0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
vrst  rst_s   0 pwl(0 0 45n 0 45.2n {vdd})
vstart start_s 0 pwl(0 0 75n 0 75.2n {vdd} 125n {vdd} 125.2n 0 940n 0 940.2n {vdd} 990n {vdd} 990.2n 0)
vsel  sel_s   0 pwl(0 0 915n 0 915.2n {vdd})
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

* kit output buffers into the macro; the SoC's pins stay unloaded on the bridges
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

.save v(xana.xc.gclk) v(xana.xc.rclk) v(gate) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code_sel)
+ v(valid) v(en_n) v(en_p) i(vana)
* reltol 3e-3 moves the code and the ring it counted together, and cuts the run by a third
.option reltol=3e-3
* The level shifters' stack nodes float while both of their PMOS are off, which stops the
* operating point at tt; 1 Tohm from every node to ground moves no figure measurably.
.option rshunt=1e12
* Set xtrtol back to 7, because ngspice lowers trtol to 1 with XSPICE devices present and the
* step then stays near 30 ps instead of the 50 ps maximum.
.option klu xtrtol=7
.tran 50p 1800n
.control
set numdgt=12
run
let gclk = v(xana.xc.gclk)
let ring = v(xana.xc.rclk)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt gclk ring v(gate) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code_sel) v(valid) v(en_n) v(en_p) i(vana)
.endc
.end
