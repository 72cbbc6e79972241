* ro_sel: transmission-gate multiplexer of the two ring taps, restoring output buffer
* Ports: in_n in_p sel out vdd vss. sel = 0 passes in_n, sel = 1 passes in_p (sel inverted here).
* The inputs are the rings' buffered taps (an inv_2-like driver); out drives the icg clk input
* plus ~5 fF of wire with a 10-90 % edge <= 100 ps. Sizes give near-equal rise and fall, so the
* duty cycle of the ring reaches the counter almost unchanged. All L = 0.13 um.
.subckt ro_sel in_n in_p sel out vdd vss
XN1 selb sel vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ static select: small, low leakage
XP1 selb sel vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ static select: small, low leakage
* TG N side: on at sel = 0
XN2 in_n selb x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ ~2 kohm with P: RC << 10 ps on node x
XP2 in_n sel x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ passes the high level
* TG P side: on at sel = 1
XN3 in_p sel x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 $ same as the N side: matched delay
XP3 in_p selb x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ same as the N side: matched delay
* restoring buffer, two inverters, polarity kept
XN4 y x vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 $ fanout ~2.2 into the output stage; light tap load
XP4 y x vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=1 $ ~1.7x N for near-equal edges
XN5 out y vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ icg clk (~4 fF) + 5 fF wire: 90 ps at ss, 1.08 V, 125 C, the slowest crossing
XP5 out y vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ 2x N: the rise is the slower edge
.ends ro_sel
