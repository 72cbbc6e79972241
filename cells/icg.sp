* icg: clock gate passing whole pulses
.subckt icg clk gate gclk vdd vss
* local inverted clock
XN1 clkb clk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ small: clk load is power
XP1 clkb clk vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1

* latch input, on at clk = 0
XP2 p2 gate vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 $ flips l1 and en inside a 110 ps low phase
XP3 l1 clk p2 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ toggles every cycle: kept small
XN2 n2 gate vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ wins before the keeper engages at ss, -40 C
XN3 l1 clkb n2 vss sg13_lv_nmos w=0.64u l=0.13u ng=1

* enable inverter
XN4 en l1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ en settles before the keeper engages
XP4 en l1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1

* keeper, on at clk = 1
XP5 p5 en vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper
XP6 l1 clkb p5 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XN5 n5 en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN6 l1 clk n5 vss sg13_lv_nmos w=0.30u l=0.13u ng=1

* output NAND
XN7 g1 clk n7 vss sg13_lv_nmos w=1.40u l=0.13u ng=1 $ wide stack: gclk keeps the duty of clk
XN8 n7 en vss vss sg13_lv_nmos w=1.40u l=0.13u ng=1 $ wide stack
XP7 g1 clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ matched to the stacked fall
XP8 g1 en vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ only ends a window: small

* output inverter
XN9 gclk g1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ tff0 clock and wire
XP9 gclk g1 vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 $ high phase of gclk not shortened
.ends icg
