* lvl_shift: ring tap from vdd_ring up to vdd
.subckt lvl_shift in out vdd_ring vdd vss
* input inverter on vdd_ring
XN1 inb in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ turns XN3 off before the stack pulls out up
XP1 inb in vdd_ring vdd_ring sg13_lv_pmos w=1.8u l=0.13u ng=1 $ inb rise sets the fall delay at 0.75 V

* a side, pulled down by in
XN2 a in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ opens XP3 early: keeps the rise near the fall at vdd
XP2 pa out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ a drives one gate: small
XP2s a in pa vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ gate on vdd_ring: near threshold in the mode, off at vdd

* out side, pulled down by inb
XN3 out inb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ pulls ro_sel's input to vss within half a 0.7 GHz period at 0.75 V
* two stacks on one strip, sharing out: the rise keeps tap pulses whole at 1.9 GHz, ss, -40 C
XP3 pb a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XP3s out inb pb vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as XP2s
XP3b pc a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XP3sb out inb pc vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
.ends lvl_shift
