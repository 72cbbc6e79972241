* ro_p: P-sensitive ring oscillator
.include ratioed_p.sp
.subckt ro_p en out vdd vss
* enable inverter for the header
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* header, about 20 mV of drop at 150 uA; off, no static current
XMH vgp enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* five ratioed stages
X1 a0 a1 vdd vgp vss ratioed_p
X2 a1 a2 vdd vgp vss ratioed_p
X3 a2 a3 vdd vgp vss ratioed_p
X4 a3 a4 vdd vgp vss ratioed_p
X5 a4 a5 vdd vgp vss ratioed_p

* reshaper inverter, threshold near 0.45 V, far below the stages' V_OH
XMIP b a5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMIN b a5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* enable NAND2, wide NMOS stack for a fast a0 fall
XMNP1 a0 b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNP2 a0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNN1 a0 b nx vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNN2 nx en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* tap from a3, first inverter skewed low to read V_OH as high
XMT1P t1 a3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMT1N t1 a3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT2P out t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMT2N out t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* row-end dummies
XMD1A vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMD1B vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMD2A vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMD2B vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ro_p
