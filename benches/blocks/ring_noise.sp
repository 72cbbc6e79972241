* ring_noise: a ratioed stage's output noise at its switching point, and the ring's slope there
.include $ROOT/cells/ro_n.sp
.include $ROOT/cells/ro_p.sp
vdd vdd 0 {vdd}

* N stage at its switching point, loaded by the next stage and 2.5 fF of wire
vin_n in_n 0 dc 0.6 ac 1
Xsn in_n out_n vdd 0 0 ratioed_n
Xln out_n ld_n vdd 0 0 ratioed_n
cwn out_n 0 2.5f

* P stage, likewise
vin_p in_p 0 dc 0.6 ac 1
Xsp in_p out_p vdd vdd 0 ratioed_p
Xlp out_p ld_p vdd vdd 0 ratioed_p
cwp out_p 0 2.5f

* Both rings running, for the slope at an inner stage
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
Xrn en ring_n vdd 0 ro_n
Xrp en ring_p vdd 0 ro_p

.control
* Find each stage's switching point (out = in) and bias it there
dc vin_n 0 1.2 0.001
meas dc vsw_n find v(in_n) when v(out_n)=v(in_n)
set vsw_n = "$&vsw_n"
alter vin_n dc = $vsw_n
dc vin_p 0 1.2 0.001
meas dc vsw_p find v(in_p) when v(out_p)=v(in_p)
set vsw_p = "$&vsw_p"
alter vin_p dc = $vsw_p

* Integrate each stage's output noise
noise v(out_n) vin_n dec 20 1k 1t
set vn_n = "$&onoise_total"
noise v(out_p) vin_p dec 20 1k 1t
set vn_p = "$&onoise_total"

* Steepest slope of an inner stage output in steady running
tran 5p 30n
let s_n = abs(deriv(v(xrn.a2)))
let s_p = abs(deriv(v(xrp.a2)))
meas tran slope_n max s_n from=15n to=30n
meas tran slope_p max s_p from=15n to=30n
meas tran tn0 when v(ring_n)=0.6 fall=5
meas tran tn1 when v(ring_n)=0.6 fall=15
meas tran tp0 when v(ring_p)=0.6 fall=5
meas tran tp1 when v(ring_p)=0.6 fall=15

* Code noise: 12 crossings a period, white jitter accumulated over the 640 ns window
let f_n = 10 / (tn1 - tn0)
let f_p = 10 / (tp1 - tp0)
let vn_n = $vn_n
let vn_p = $vn_p
let jit_n = vn_n / slope_n
let jit_p = vn_p / slope_p
let code_sigma_n = f_n * jit_n * sqrt(12 * f_n * 640e-9)
let code_sigma_p = f_p * jit_p * sqrt(12 * f_p * 640e-9)
echo vsw_n = $vsw_n
echo vsw_p = $vsw_p
print vn_n vn_p slope_n slope_p f_n f_p jit_n jit_p code_sigma_n code_sigma_p
.endc
.end
