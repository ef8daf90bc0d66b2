schtill startup_supply: starts that follow a supply ramp, timed

.param vdd=1.8 ven=1.2 vref=1.0 rload=1e9

* reference
vref refsrc 0 {vref}
rref refsrc vref 10k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice

* supply ramp of 1 us, EN tied to VIN through 1 kOhm
vin_step vin_step 0 pwl(0 0 1u {vdd})
ren_step vin_step en_step 1k
xldo_step vin_step 0 en_step vref vout_step schtill_ldo
rl_step vout_step 0 {rload}
xcload_step vout_step 0 cap_cmim w=258.2u l=258.2u

* supply ramp of 10 us, EN tied to VIN through 1 kOhm
vin_fast vin_fast 0 pwl(0 0 10u {vdd})
ren_fast vin_fast en_fast 1k
xldo_fast vin_fast 0 en_fast vref vout_fast schtill_ldo
rl_fast vout_fast 0 {rload}
xcload_fast vout_fast 0 cap_cmim w=258.2u l=258.2u

* supply ramp of 5 us with EN low, EN raised 15 us after the ramp
vin_late vin_late 0 pwl(0 0 5u {vdd})
ven_late ensrc_late 0 pwl(0 0 20u 0 20.1u {ven})
ren_late ensrc_late en_late 1k
xldo_late vin_late 0 en_late vref vout_late schtill_ldo
rl_late vout_late 0 {rload}
xcload_late vout_late 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout_step) v(vout_fast) v(vout_late) v(vin_step) v(vin_fast)
tran 5n 70u 0 10n

* write the 10 us ramp and its output for the datasheet's curve
set wr_singlescale
set wr_vecnames
wrdata startup_supply_wave.dat v(vin_fast) v(vout_fast)

* check that every start ends in regulation
meas tran end_step avg v(vout_step) from=68u to=70u
meas tran end_fast avg v(vout_fast) from=68u to=70u
meas tran end_late avg v(vout_late) from=68u to=70u
if (end_step lt 1.164) or (end_step gt 1.236) or (end_fast lt 1.164) or (end_fast gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of a supply ramp"
end
if (end_late lt 1.164) or (end_late gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the late enable"
end

* time each start, from VIN reaching 1.5 V where EN is tied to VIN and from
* the EN edge after the ramp, to the last exit from a 2% band
meas tran vin_up_step when v(vin_step)=1.4999 rise=1
meas tran vin_up_fast when v(vin_fast)=1.4999 rise=1
let outside = (abs(v(vout_step) - end_step) gt 0.02*end_step) and (time ge vin_up_step)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_step)*(last_exit gt vin_up_step)*1e6
print t_supply_us
let outside = (abs(v(vout_fast) - end_fast) gt 0.02*end_fast) and (time ge vin_up_fast)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_fast)*(last_exit gt vin_up_fast)*1e6
print t_supply_us
let outside = (abs(v(vout_late) - end_late) gt 0.02*end_late) and (time ge 20u)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - 20u)*(last_exit gt 20u)*1e6
print t_supply_us

* report the peak of each start
meas tran peak_step max v(vout_step) from=0 to=70u
meas tran peak_fast max v(vout_fast) from=0 to=70u
meas tran peak_late max v(vout_late) from=0 to=70u
let vout_peak_v = peak_step
print vout_peak_v
let vout_peak_v = peak_fast
print vout_peak_v
let vout_peak_v = peak_late
print vout_peak_v
.endc

.end
