* ro_n: N-sensitive ring oscillator
.include ratioed_n.sp
.subckt ro_n en out vdd vss
* footer, about 10 mV of drop at 160 uA; off, no static current
XMF vgn en vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* five ratioed stages
X1 a0 a1 vdd vgn vss ratioed_n
X2 a1 a2 vdd vgn vss ratioed_n
X3 a2 a3 vdd vgn vss ratioed_n
X4 a3 a4 vdd vgn vss ratioed_n
X5 a4 a5 vdd vgn vss ratioed_n

* reshaper inverter, threshold near 0.7 V, far above the stages' V_OL
XMIP b a5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMIN b a5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* enable NAND2, loop input on the wide PMOS for a fast a0 rise
XMNP1 a0 b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNP2 a0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNN1 a0 b nx vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNN2 nx en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* tap from a3, first inverter skewed high to read V_OL as low
XMT1P t1 a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT1N t1 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT2P out t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMT2N out t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* row-end dummies
XMD1A vss vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMD1B vss vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMD2A vss vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMD2B vss vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends ro_n
