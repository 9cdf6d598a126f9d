* Load passed back through a conducting transmission gate to the driver of A0

.param xload=20f

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 {vdd} 100p {vdd} 200p 0)
xdrive in a0 vpwr 0 vpwr 0 cimeta_inv_2
* the A0 gate of the mux with S = 0, both devices on
xn a0 vpwr x 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp a0 0 x vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
cx x 0 {xload}

.control
tran 1p 3n
let half = v(vpwr)[0] / 2
meas tran driver_loaded_s trig v(in) val=$&half fall=1 targ v(a0) val=$&half rise=1
alterparam xload = 0
reset
tran 1p 3n
let half = v(vpwr)[0] / 2
meas tran driver_open_s trig v(in) val=$&half fall=1 targ v(a0) val=$&half rise=1
let driver_open_ps = driver_open_s * 1e12
let driver_extra_ps = (tran1.driver_loaded_s - driver_open_s) * 1e12
print driver_open_ps driver_extra_ps
.endc
.end
