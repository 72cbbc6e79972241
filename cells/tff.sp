* tff: static falling-edge toggle flip-flop, clocked-inverter (C2MOS) master-slave, async preset
* Ports: clk rst q qb vdd vss. rst = 1 (asynchronous) presets q = 1, qb = 0.
* Toggle loop, three stages: CI1 (on at clk = 1) qi -> mB; CI3 (on at clk = 0) mB -> sB;
* inverter sB -> qi. So qi takes the old qi inverted on each falling clk edge. Each latch node is
* held by a clocked keeper whenever its input stage is off (no dynamic node): CI2 (on at clk = 0)
* is a clocked nand(mA, rstb) onto mB, CI4 (on at clk = 1) a clocked nor(qi, rst) onto sB. With
* rst = 1 they force mB = 1 (clk = 0, the slave then takes sB = 0) and sB = 0 (clk = 1), so
* qi = q = 1 at either clock level; preset never fights a driven node. One local clkn: clocked
* inverters are free of 0-0 and 1-1 clock overlap races. q and qb are buffered outside the loop.
* Sized for a 2.6 GHz toggle, 35 to 65 % duty, at ss 1.08 V -40 C; all L = 0.13 um.
.subckt tff clk rst q qb vdd vss
* local inverted clock: drives CI1 P, CI3 N and two keeper gates (~2.3 um of gate)
XN1 clkn clk vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ fanout ~1.5: clkn lags clk one short delay
XP1 clkn clk vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ ~1.5x N for near-equal edges
* preset inverter, not timing critical (preset released 20 ns before the first edge)
XN2 rstb rst vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ small: slow path, low leakage
XP2 rstb rst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small: slow path, low leakage
* CI1: master input stage, on at clk = 1, qi -> mB (clock devices next to the output)
XP3 p3 qi vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ stack of 2: ~2x a single device
XP4 mB clkn p3 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ opens one clkn delay after the rising clk
XN3 n3 qi vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ stack of 2
XN4 mB clk n3 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ opens at the rising clk directly
* mA = not mB, feeds only the master keeper
XN5 mA mB vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ keeper path only: small load on mB
XP5 mA mB vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ keeper path only
* CI2: master keeper, on at clk = 0: mB = nand(mA, rstb)
XP6 p6 mA vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper: CI1 is off whenever it is on
XP7 p6 rstb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ preset: mB = 1 while clk = 0
XP8 mB clk p6 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 1
XN6 n6 rstb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ preset blocks the pull-down
XN7 n7 mA n6 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN8 mB clkn n7 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 1
* CI3: slave input stage, on at clk = 0, mB -> sB (in the clk-to-q path)
XP9 p9 mB vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ stack of 2
XP10 sB clk p9 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ opens at the falling clk directly
XN9 n9 mB vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ stack of 2
XN10 sB clkn n9 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ opens one clkn delay after the falling clk
* qi = not sB: closes the loop, drives CI1 (1.64 um), CI4 and the output buffer
XN11 qi sB vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ fanout ~2 on a short loop stage
XP11 qi sB vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ ~1.5x N for near-equal edges
* CI4: slave keeper, on at clk = 1: sB = nor(qi, rst)
XP12 p12 rst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ preset blocks the pull-up
XP13 p13 qi p12 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper: CI3 is off whenever it is on
XP14 sB clkn p13 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 0
XN12 n12 qi vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN13 n12 rst vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ preset: sB = 0 while clk = 1
XN14 sB clk n12 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 0
* output buffers, outside the loop
XN15 qb qi vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ small: light load on the loop node qi
XP15 qb qi vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ small: light load on the loop node qi
XN16 q qb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ q: next clk (~4 fF) + wire + reader
XP16 q qb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ ~1.5x N for near-equal edges
.ends tff
