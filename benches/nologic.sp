* Cells with no logic: DC current drawn from VPWR

vtap tap_vpwr 0 {vdd}
xtap tap_vpwr 0 tap_vpwr 0 cimeta_tap_1

vfill1 fill1_vpwr 0 {vdd}
xfill1 fill1_vpwr 0 fill1_vpwr 0 cimeta_fill_1

vfill2 fill2_vpwr 0 {vdd}
xfill2 fill2_vpwr 0 fill2_vpwr 0 cimeta_fill_2

vfill4 fill4_vpwr 0 {vdd}
xfill4 fill4_vpwr 0 fill4_vpwr 0 cimeta_fill_4

.control
op
let tap_pa = abs(i(vtap)) * 1e12
let fill1_pa = abs(i(vfill1)) * 1e12
let fill2_pa = abs(i(vfill2)) * 1e12
let fill4_pa = abs(i(vfill4)) * 1e12
print tap_pa fill1_pa fill2_pa fill4_pa
.endc
.end
