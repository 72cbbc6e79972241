* code: the corner map's codes from the ring pair, the selector, the clock gate and the first
* flip-flop, with the controller's timing from bench sources (N window, then P window, DR5).
* Each window follows the controller: ring on, preset for 100 ns, released 20 ns (one reference
* cycle) before the gate opens, gate open 640 ns (32 cycles of 50 MHz), ring on 20 ns more.
*   N: en_n 10 ns to 790 ns, gate 130 ns to 770 ns;  sel rises at 795 ns
*   P: en_p 810 ns to 1590 ns, gate 930 ns to 1570 ns
* Every input comes through 100 ohm with 200 ps edges. code = every falling edge at the clock
* gate's output gclk in the window, minus one; f = the ring's frequency over whole periods inside
* the gate (benches/code_post.py reads waves.txt).
.include $ROOT/cells/ro_pair.sp
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
.include $ROOT/cells/tff.sp
vdd vdd 0 {vdd}
ven_n en_n_s 0 pwl(0 0 10n 0 10.2n {vdd} 790n {vdd} 790.2n 0)
ren_n en_n_s en_n 100
ven_p en_p_s 0 pwl(0 0 810n 0 810.2n {vdd} 1590n {vdd} 1590.2n 0)
ren_p en_p_s en_p 100
vsel sel_s 0 pwl(0 0 795n 0 795.2n {vdd})
rsel sel_s sel 100
vgate gate_s 0 pwl(0 0 130n 0 130.2n {vdd} 770n {vdd} 770.2n 0 930n 0 930.2n {vdd} 1570n {vdd} 1570.2n 0)
rgate gate_s gate 100
vrst rst_s 0 pwl(0 {vdd} 110n {vdd} 110.2n 0 800n 0 800.2n {vdd} 910n {vdd} 910.2n 0)
rrst rst_s rst 100
Xdut en_n en_p ring_n ring_p vdd 0 ro_pair
Xsel ring_n ring_p sel rclk vdd 0 ro_sel
Xicg rclk gate gclk vdd 0 icg
Xff gclk rst q0 q0b vdd 0 tff
.save v(gclk) v(ring_n) v(ring_p) v(gate) v(sel)
.tran 15p 1600n
.control
set numdgt=12
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(gclk) v(ring_n) v(ring_p) v(gate) v(sel)
.endc
.end
