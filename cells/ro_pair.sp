* ro_pair: N and P ring oscillators side by side
.include ro_n.sp
.include ro_p.sp
.subckt ro_pair en_n en_p out_n out_p vdd_ring vss
XN en_n out_n vdd_ring vss ro_n
XP en_p out_p vdd_ring vss ro_p
* dummy load strips at both ends of the array
XRD1 vss vss vss rppd w=0.5u l=38u b=0
XRD2 vss vss vss rppd w=0.5u l=38u b=0
.ends ro_pair
