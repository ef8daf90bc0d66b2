schtill cell_pass: pass device current at Vsg 1.35 V and Vsd 0.3 V

.param vdd=1.8

* supply, gate and output held from the supply
vin vin 0 {vdd}
vg g 0 {vdd-1.35}
vpt vpt 0 {vdd-0.3}
vsns isns 0 {vdd-0.3}

.include ../ip/schtill_pass.spice
xdut vin g vpt isns schtill_pass

.control
op
let ipass_ma = i(vpt)*1e3
print ipass_ma
.endc

.end
