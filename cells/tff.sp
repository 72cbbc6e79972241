* tff: toggle flip-flop with asynchronous preset
.subckt tff clk rst q qb vdd vss
* local inverted clock
XN1 clkn clk vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 $ clkn lags clk one short delay
XP1 clkn clk vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=1 $ drives clkn's drawn wire, about 9 fF

* preset inverter
XN2 rstb rst vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ slow path: small
XP2 rstb rst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ slow path: small

* master input, on at clk = 1; master, slave and loop sized for 1.9 GHz at ss, -40 C, drawn
XP3 p3 qi vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=1
XP4 mB clkn p3 vdd sg13_lv_pmos w=1.60u l=0.13u ng=1
XN3 n3 qi vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XN4 mB clk n3 vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* master keeper feedback
XN5 mA mB vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ small load on mB
XP5 mA mB vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* master keeper, on at clk = 0
XP6 p6 mA vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper
XP7 p6 rstb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ preset: mB = 1
XP8 mB clk p6 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XN6 n6 rstb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ preset blocks the pull-down
XN7 n7 mA n6 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN8 mB clkn n7 vss sg13_lv_nmos w=0.30u l=0.13u ng=1

* slave input, on at clk = 0
XP9 p9 mB vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=1
XP10 sB clk p9 vdd sg13_lv_pmos w=1.60u l=0.13u ng=1
XN9 n9 mB vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XN10 sB clkn n9 vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* loop inverter
XN11 qi sB vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XP11 qi sB vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=1

* slave keeper, on at clk = 1
XP12 p12 rst vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ preset blocks the pull-up
XP13 p13 qi p12 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ weak keeper
XP14 sB clkn p13 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XN12 n12 qi vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ weak keeper
XN13 n12 rst vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ preset: sB = 0
XN14 sB clk n12 vss sg13_lv_nmos w=0.30u l=0.13u ng=1

* output buffers
XN15 qb qi vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ light load on qi
XP15 qb qi vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ light load on qi
XN16 q qb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ next stage, wire and reader
XP16 q qb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends tff
