* code: corner-map codes of both rings
.include $ROOT/cells/ro_pair.sp
.include $ROOT/cells/lvl_shift.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
vdd vdd 0 {vdd}

* enables, every input through 100 ohm with 200 ps edges
ven en_s 0 pwl(0 0 1n 0 1.2n {vdd})
ren_n en_s en_n 100
ren_p en_s en_p 100

* each selector copy passes its own ring
rsel_n 0 sel_n 100
rsel_p vdd sel_p 100

* gate 640 ns, opened 19 ns (over a dozen periods) after the enable
vgate gate_s 0 pwl(0 0 20n 0 20.2n {vdd} 660n {vdd} 660.2n 0)
rgate gate_s gate 100

Xdut en_n en_p ring_n ring_p vdd 0 ro_pair

* N path, idle P input low
Xls_n ring_n tap_n vdd vdd 0 lvl_shift
Xsel_n tap_n 0 sel_n rclk_n vdd 0 ro_sel
Xicg_n rclk_n gate gclk_n vdd 0 icg
* first counter stage as its clock input, 6.9 to 9.5 fF over an edge at tt
Cff_n gclk_n 0 8.2f

* P path, idle N input high
Xls_p ring_p tap_p vdd vdd 0 lvl_shift
Xsel_p vdd tap_p sel_p rclk_p vdd 0 ro_sel
Xicg_p rclk_p gate gclk_p vdd 0 icg
Cff_p gclk_p 0 8.2f

* drawn wires of the macro's extraction: tap wire beyond ro_pair, shifter, selector and gate outputs
Cwt_n ring_n 0 5.4f
Cwt_p ring_p 0 6.2f
Cwl_n tap_n 0 5.7f
Cwl_p tap_p 0 5.9f
Cwr_n rclk_n 0 7.7f
Cwr_p rclk_p 0 7.7f
Cwg_n gclk_n 0 9.1f
Cwg_p gclk_p 0 9.1f
.save v(gclk_n) v(gclk_p) v(ring_n) v(ring_p) v(gate)

* 20 ps step: within one count of a 5 ps gear run at every corner
.option method=trap klu reltol=5e-3 vntol=1e-4 abstol=1e-10
* end 6 ns after the gate closes: the last pulse through the clock gate is under 2 ns
.tran 20p 666n
.control
set numdgt=12
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(gclk_n) v(gclk_p) v(ring_n) v(ring_p) v(gate)
.endc
.end
