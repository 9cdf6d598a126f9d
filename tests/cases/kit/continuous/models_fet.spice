* Two devices of the kit's names with stand-in models
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
msky130_fd_pr__nfet_01v8_lvt d g s b stand_in_n l = {l} w = {w}
.model stand_in_n nmos level = 1
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
msky130_fd_pr__pfet_01v8 d g s b stand_in_p l = {l} w = {w}
.model stand_in_p pmos level = 1
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.ends sky130_fd_pr__pfet_01v8_hvt
