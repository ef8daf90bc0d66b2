schtill reg: output at 1 mA after enable

.param vdd=1.8 ven=1.2 vref=1.0

* supply, reference and enable
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 1u 0 1.1u {ven})
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo

* load, 1 mA at 1.2 V
rload vout 0 1.2k
xcload vout 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout)
tran 5n 40u 0 20n

* report the lowest and the highest output of the window
meas tran vout_low min v(vout) from=35u to=40u
meas tran vout_high max v(vout) from=35u to=40u
let vout_v = vout_low
print vout_v
let vout_v = vout_high
print vout_v
.endc

.end
