* A device whose subcircuit never ends
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
