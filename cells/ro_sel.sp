* ro_sel: ring selector and restoring buffer
.subckt ro_sel in_n in_p sel out vdd vss
* select inverter
XN1 selb sel vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ static: small, low leakage
XP1 selb sel vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ static: small, low leakage

* N ring gate, on at sel = 0
XN2 in_n selb x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ about 2 kohm with P: RC under 10 ps on x
XP2 in_n sel x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* P ring gate, on at sel = 1
XN3 in_p sel x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ as the N side: matched delay
XP3 in_p selb x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ as the N side: matched delay

* restoring buffer
XN4 y x vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 $ light load on the rings' taps
XP4 y x vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=1 $ near-equal edges
XN5 out y vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ 90 ps into icg and 5 fF at ss, 1.08 V, 125 C
XP5 out y vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ the rise is the slower edge
.ends ro_sel
