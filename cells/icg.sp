* icg: clock gate, gclk = clk AND (gate latched while clk is low); only whole pulses pass
* Ports: clk gate gclk vdd vss. gate is asynchronous to clk.
* Latch: clocked inverter CIa (on at clk = 0) gate -> l1, inverter l1 -> en, clocked keeper CIb
* (on at clk = 1) en -> l1, so en is frozen for the whole high phase of clk. Output:
* nand(clk, en) then an inverter, sized so gclk keeps the duty of clk (a short high phase starves
* the first tff's master). Passes 1.3 GHz at 35 to 65 % duty and 2.6 GHz at 50 % duty at ss
* 1.08 V -40 C; all L = 0.13 um.
.subckt icg clk gate gclk vdd vss
XN1 clkb clk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ drives two latch clock gates (~1 um): small, clk load is power
XP1 clkb clk vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ ~1.5x N
* CIa: latch input, on at clk = 0; must flip l1 and en within the shortest low phase
XP2 p2 gate vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ stack of 2: flips l1 and en inside a 110 ps low phase
XP3 l1 clk p2 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ closes at the rising clk; on clk every cycle: kept small
XN2 n2 gate vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ stack of 2, before the keeper engages at ss -40 C
XN3 l1 clkb n2 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ closes one clkb delay later
* en = not l1: drives the NAND and the keeper
XN4 en l1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ fanout ~1.5: en settles before the keeper engages
XP4 en l1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ ~1.5x N
* CIb: keeper, on at clk = 1
XP5 p5 en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper: CIa is off whenever it is on
XP6 l1 clkb p5 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 0
XN5 n5 en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN6 l1 clk n5 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ keeper off at clk = 0
* gclk = not nand(clk, en)
XN7 g1 clk n7 vss sg13_lv_nmos w=1.40u l=0.13u ng=1 $ stack of 2, wide: gclk rise as fast as its fall (duty kept)
XN8 n7 en vss vss sg13_lv_nmos w=1.40u l=0.13u ng=1 $ stack of 2, wide; en settles a half period early
XP7 g1 clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ rise matched to the stacked fall
XP8 g1 en vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ only ends a window: small
XN9 gclk g1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ drives tff0 clk (~4 fF) + wire
XP9 gclk g1 vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 $ ~2x N: high phase of gclk not shortened
.ends icg
