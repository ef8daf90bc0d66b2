schtill cell_comp: Cm from X to VOUT by AC at 1 MHz

.param vdd=1.8

* supply and bias levels of the other plates
vin vin 0 {vdd}
vx x 0 dc 0.6 ac 1
vvout vout 0 1.2
vn1 n1 0 {vdd-0.6}
vn1s n1s 0 {vdd-0.6}
vinn in_n 0 0.6
vinp in_p 0 1.2
vinc in_c 0 0.2
vg g 0 {vdd-1.0}

.include ../ip/schtill_comp.spice
xdut vin 0 vout x n1 n1s in_n in_p in_c g schtill_comp

.control
ac lin 1 1meg 1meg
let cm_pf = mag(i(vvout))/(2*pi*1e6)*1e12
print cm_pf
.endc

.end
