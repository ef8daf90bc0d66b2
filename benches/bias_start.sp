schtill bias_start: bias core start-up on a supply ramp with EN already high

* supply ramp, reference and enable
vin vin 0 pwl(0 0 10u {vdd})
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 {ven}
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
xcload vout 0 cap_cmim w=258.2u l=258.2u

* resistor replica
* Its voltage at exactly 1 uA is the core resistor's value at this corner and temperature.
* Keep w and l equal to xr1 in schtill_bias.
irep 0 rrep 1u
xrrep rrep 0 0 rppd w=0.5u l=150u

.control
set num_threads=1
save v(xldo.xcore.xbias.nres) v(rrep)
tran 5n 40u 0 10n

* reference current in uA
let iref = v(xldo.xcore.xbias.nres)/v(rrep)

* band of 10% around the average of the last 5 us
meas tran iref_final avg iref from=35u to=40u
let inside = abs(iref - iref_final) le 0.1*iref_final

* void the run when the current ends outside the band
let last = length(time) - 1
if inside[last] gt 0.5
  let end_in_band = 1
else
  echo "Error: the bias current ends outside 10% of its final value"
  meas tran end_in_band when iref=-1
end

* time the last exit from the band after the ramp
let outside_late = (1 - inside)*(time ge 10u)
let last_exit = vecmax(outside_late*time)
if last_exit gt 10u
  let t_up_us = (last_exit - 10u)*1e6*end_in_band
else
  let t_up_us = 0*end_in_band
end
print t_up_us

let iref_ua = iref[last]
print iref_ua
.endc

.end
