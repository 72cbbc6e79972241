* ctrl_stall: controller with a counting ring model, stopped clk_ref

Vdd vdd 0 {vdd}

* clk_ref, stopped while run is 0
Vclkp clk_p 0 PULSE(0 {vdd} 9.9n 200p 200p 9.8n 20n)
Vrun  run   0 PWL(0 1 1485n 1 1485.2n 0 3485n 0 3485.2n 1 4485n 1 4485.2n 0 10485n 0 10485.2n 1
+                 11485n 1 11485.2n 0 20485n 0 20485.2n 1 25885n 1 25885.2n 0 26485n 0
+                 26485.2n 1)
Bclk  clk_s 0 V = v(clk_p) * v(run)

* pins through 100 ohm, 200 ps edges
Vrst  rst_s  0 PWL(0 0 45n 0 45.2n {vdd} 26100n {vdd} 26100.2n 0 26400n 0 26400.2n {vdd})
Vstart start_s 0 PWL(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0
+                    1100n 0 1100.2n {vdd} 1200n {vdd} 1200.2n 0
+                    4100n 0 4100.2n {vdd} 4200n {vdd} 4200.2n 0
+                    11100n 0 11100.2n {vdd} 11200n {vdd} 11200.2n 0
+                    21600n 0 21600.2n {vdd} 21700n {vdd} 21700.2n 0
+                    23080n 0 23080.2n {vdd} 23180n {vdd} 23180.2n 0
+                    24400n 0 24400.2n {vdd} 24600n {vdd} 24600.2n 0
+                    25500n 0 25500.2n {vdd} 25600n {vdd} 25600.2n 0)
Vsel  sel_s  0 0
Vtm   tm_s   0 PWL(0 0 21100n 0 21100.2n {vdd} 21600n {vdd} 21600.2n 0
+                  22600n 0 22600.2n {vdd} 23100n {vdd} 23100.2n 0
+                  24100n 0 24100.2n {vdd} 24500n {vdd} 24500.2n 0)
Vth   th_s   0 0
Rclk  clk_s   clk_ref   100
Rrst  rst_s   rst_n     100
Rstart start_s start    100
Rsel  sel_s   sel       100
Rtm   tm_s    test_mode 100
Rth   th_s    therm     100

* inputs bridged at vdd/2
.model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Ain [clk_ref rst_n start sel test_mode therm] [d_clk d_rst d_start d_sel d_tm d_therm] adc_in

* controller with its ring and counter in Icarus
* The path must be in lower case, because ngspice 45 folds this line.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_ring.vvp"]
+ delay=10p
Actrl [d_clk d_rst d_start d_sel d_tm d_therm]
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
.save v(clk_ref) v(rst_n) v(start) v(test_mode) v(en_n) v(cnt_gate) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
+ v(code11) v(code_sel) v(valid) v(done)
.tran 1n 26800n

* capture register after each measurement
.meas tran m1_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=1050n
.meas tran m1_valid find par('v(valid)/vdd') at=1050n
.meas tran m1_done find par('v(done)/vdd') at=1050n
.meas tran m2_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=4050n
.meas tran m2_valid find par('v(valid)/vdd') at=4050n
.meas tran m2_done find par('v(done)/vdd') at=4050n
.meas tran m3_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=11050n
.meas tran m3_valid find par('v(valid)/vdd') at=11050n
.meas tran m3_done find par('v(done)/vdd') at=11050n
.meas tran m4_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=21050n
.meas tran m4_valid find par('v(valid)/vdd') at=21050n
.meas tran m4_done find par('v(done)/vdd') at=21050n
* starts at test mode's fall
.meas tran m5_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=22550n
.meas tran m5_valid find par('v(valid)/vdd') at=22550n
.meas tran m5_done find par('v(done)/vdd') at=22550n
.meas tran m6_code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+ +32*v(code5)+64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9)+1024*v(code10)
+ +2048*v(code11))/vdd') at=24050n
.meas tran m6_valid find par('v(valid)/vdd') at=24050n
.meas tran m6_done find par('v(done)/vdd') at=24050n
.meas tran m7_done find par('v(done)/vdd') at=25450n
.meas tran m7_en_n find par('v(en_n)/vdd') at=25450n
* reset with clk_ref stopped
.meas tran m8_en_n_stopped find par('v(en_n)/vdd') at=26050n
.meas tran t_rst_ring_off trig v(rst_n) val={0.5*vdd} td=26000n fall=1
+ targ v(en_n) val={0.5*vdd} td=26000n fall=1
.meas tran m8_rst_to_ring_off_ns param='t_rst_ring_off*1e9'
.meas tran m8_en_n find par('v(en_n)/vdd') at=26780n
.meas tran m8_gate find par('v(cnt_gate)/vdd') at=26780n
.meas tran m8_valid find par('v(valid)/vdd') at=26780n
.meas tran m8_done find par('v(done)/vdd') at=26780n
.end
