* ratioed_p: P-sensitive ratioed inverter
.subckt ratioed_p in out vdd vgp vss
* pull-up from the header rail, two instances for two mismatch draws
XM1A out in vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM1B out in vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
* load, 76 squares as the N strips; 38 um keeps the drawn ring above 0.7 GHz
XR1 out vss vss rppd w=0.5u l=38u b=0
.ends ratioed_p
