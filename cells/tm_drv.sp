* tm_drv: test-pin gate and pad driver
.subckt tm_drv tm q5 tout vdd vss
* NAND of tm and q5
XN1 a q5 n1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ small: q5 is a counter bit
XN2 n1 tm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 a q5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ small: q5 is a counter bit
XP2 a tm vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* taper to the pad, about 3 a stage
XN3 b a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 b a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XN4 c b vss vss sg13_lv_nmos w=1.20u l=0.13u ng=2
XP4 c b vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=2
XN5 tout c vss vss sg13_lv_nmos w=3.00u l=0.13u ng=4 $ 0.5 pF: fall about 0.5 ns at ss, -40 C
XP5 tout c vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=4 $ 0.5 pF: rise about 0.6 ns at ss, -40 C
.ends tm_drv
