* tm_drv: test-output gate and pad driver, tout = tm AND q5
* Ports: tm q5 tout vdd vss. tout drives the pad's core-side input (0.5 pF) with 10-90 % edges
* <= 1 ns at ss 1.08 V -40 C. q5 is also a counter bit: it sees one small NAND input (~1 fF).
* NAND then three inverters tapering ~x3.5 per stage up to the pad load.
.subckt tm_drv tm q5 tout vdd vss
XN1 a q5 n1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ small: q5 is a counter bit
XN2 n1 tm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ stack of 2
XP1 a q5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ small: q5 is a counter bit
XP2 a tm vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ tm is static
XN3 b a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ taper stage 1
XP3 b a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ 2x N: equal edges
XN4 c b vss vss sg13_lv_nmos w=1.20u l=0.13u ng=2 $ taper stage 2, x3
XP4 c b vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=2 $ 2x N: equal edges
XN5 tout c vss vss sg13_lv_nmos w=3.00u l=0.13u ng=4 $ 0.5 pF: fall ~0.5 ns at ss -40 C
XP5 tout c vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=4 $ 0.5 pF: rise ~0.6 ns at ss -40 C
.ends tm_drv
