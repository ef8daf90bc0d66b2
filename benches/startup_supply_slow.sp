schtill startup_supply_slow: starts after supply ramps of 30 to 55 us, timed

.param vdd=1.8 rload=1e9 vref=1.0

* reference
vref refsrc 0 {vref}
rref refsrc vref 10k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice

* supply ramp of 30 us to the corner's supply, EN tied to VIN through 1 kOhm
vin_r30 vin_r30 0 pwl(0 0 30u {vdd})
ren_r30 vin_r30 en_r30 1k
xldo_r30 vin_r30 0 en_r30 vref vout_r30 schtill_ldo
rl_r30 vout_r30 0 {rload}
xcload_r30 vout_r30 0 cap_cmim w=258.2u l=258.2u

* supply ramp of 40 us to the corner's supply, EN tied to VIN through 1 kOhm
vin_r40 vin_r40 0 pwl(0 0 40u {vdd})
ren_r40 vin_r40 en_r40 1k
xldo_r40 vin_r40 0 en_r40 vref vout_r40 schtill_ldo
rl_r40 vout_r40 0 {rload}
xcload_r40 vout_r40 0 cap_cmim w=258.2u l=258.2u

* supply ramp of 50 us to the corner's supply, EN tied to VIN through 1 kOhm
vin_r50 vin_r50 0 pwl(0 0 50u {vdd})
ren_r50 vin_r50 en_r50 1k
xldo_r50 vin_r50 0 en_r50 vref vout_r50 schtill_ldo
rl_r50 vout_r50 0 {rload}
xcload_r50 vout_r50 0 cap_cmim w=258.2u l=258.2u

* supply ramp of 55 us to the corner's supply, EN tied to VIN through 1 kOhm
vin_r55 vin_r55 0 pwl(0 0 55u {vdd})
ren_r55 vin_r55 en_r55 1k
xldo_r55 vin_r55 0 en_r55 vref vout_r55 schtill_ldo
rl_r55 vout_r55 0 {rload}
xcload_r55 vout_r55 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout_r30) v(vin_r30) v(vout_r40) v(vin_r40) v(vout_r50) v(vin_r50) v(vout_r55) v(vin_r55)
tran 5n 100u 0 10n

* check that every start ends in regulation
meas tran end_r30 avg v(vout_r30) from=98u to=100u
meas tran end_r40 avg v(vout_r40) from=98u to=100u
meas tran end_r50 avg v(vout_r50) from=98u to=100u
meas tran end_r55 avg v(vout_r55) from=98u to=100u
if (end_r30 lt 1.164) or (end_r30 gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the 30 us ramp"
end
if (end_r40 lt 1.164) or (end_r40 gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the 40 us ramp"
end
if (end_r50 lt 1.164) or (end_r50 gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the 50 us ramp"
end
if (end_r55 lt 1.164) or (end_r55 gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the 55 us ramp"
end

* time each start from VIN reaching 1.5 V to the last exit from a 2% band
meas tran vin_up_r30 when v(vin_r30)=1.4999 rise=1
let outside = (abs(v(vout_r30) - end_r30) gt 0.02*end_r30) and (time ge vin_up_r30)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_r30)*(last_exit gt vin_up_r30)*1e6
print t_supply_us
meas tran vin_up_r40 when v(vin_r40)=1.4999 rise=1
let outside = (abs(v(vout_r40) - end_r40) gt 0.02*end_r40) and (time ge vin_up_r40)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_r40)*(last_exit gt vin_up_r40)*1e6
print t_supply_us
meas tran vin_up_r50 when v(vin_r50)=1.4999 rise=1
let outside = (abs(v(vout_r50) - end_r50) gt 0.02*end_r50) and (time ge vin_up_r50)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_r50)*(last_exit gt vin_up_r50)*1e6
print t_supply_us
meas tran vin_up_r55 when v(vin_r55)=1.4999 rise=1
let outside = (abs(v(vout_r55) - end_r55) gt 0.02*end_r55) and (time ge vin_up_r55)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_r55)*(last_exit gt vin_up_r55)*1e6
print t_supply_us

* report the peak of each start
meas tran peak_r30 max v(vout_r30) from=0 to=100u
let vout_peak_v = peak_r30
print vout_peak_v
meas tran peak_r40 max v(vout_r40) from=0 to=100u
let vout_peak_v = peak_r40
print vout_peak_v
meas tran peak_r50 max v(vout_r50) from=0 to=100u
let vout_peak_v = peak_r50
print vout_peak_v
meas tran peak_r55 max v(vout_r55) from=0 to=100u
let vout_peak_v = peak_r55
print vout_peak_v
.endc

.end
