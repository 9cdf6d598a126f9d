* Parameters
.param sw_vth0_n = 0
