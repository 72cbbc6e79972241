* ratioed_n: single-polarity ratioed inverter, the delay cell of the N-sensitive ring (hand-written).
* Its only active device is an NMOS pull-down; an rppd resistor pulls the output up. The fall is
* set by the NMOS (own device), the rise by rppd times the node load (a fixed share), and the next
* stage's NMOS threshold sets where the rise is seen (own device again). Technique: Lidholm,
* "Fully Digital Process Variation Sensor for High Performance System-on-a-Chip" (Linkoping
* University), section 3.1.2, Figure 3.1.2 (a).
* Ports: in out vdd vgn vss (vgn: the ring's footer rail, the NMOS source).
.subckt ratioed_n in out vdd vgn vss
* Pull-down. W/L = 0.5/0.3 against 20.8 kohm: static V_OL 0.14 V at tt and 0.24 V at ss,
* 1.08 V, 125 C with rppd at bcs (block run; over the 0.2 V level budget there, listed). L = 0.3
* um and W*L = 0.15 um2 hold sigma(Vth) to 3.9 mV um/sqrt(0.15 um2) = 10 mV (Pelgrom), about
* 0.5 % of the ring's period over 5 stages; a narrow, short device keeps the ring's NMOS
* sensitivity near 6 % a corner.
XM1 out in vgn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
* Load: rppd 0.5 um (the minimum width, least body capacitance) by 40 um, 80 squares, 20.8 kohm
* at 260 ohm/sq. It sets the ring near 0.7 GHz and about 50 uA of static current per low stage.
* Body terminal to vss. Drawn straight (b = 0) so that the layout's strips are the schematic's.
XR1 vdd out vss rppd w=0.5u l=40u b=0
* Estimated wire: output strip to the next stage's gate and the resistor's head, about 8 um of Metal1.
XC1 out vss cparasitic c=1f
.ends ratioed_n
