* ratioed_n: N-sensitive ratioed inverter
.subckt ratioed_n in out vdd vgn vss
* pull-down, two instances for two mismatch draws
XM1A out in vgn vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM1B out in vgn vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* load, 76 squares (19.8 kohm) for about 0.75 GHz; straight, as drawn
XR1 vdd out vss rppd w=0.5u l=38u b=0
.ends ratioed_n
