schtill startup_supply_slow: the start after a supply ramp of 25 to 80 us, timed

.param vdd=1.8 rload=1e9 vref=1.0 tramp=30

* reference
vref refsrc 0 {vref}
rref refsrc vref 10k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice

* supply ramp of tramp us to the corner's supply, EN tied to VIN through
* 1 kOhm; one regulator a run, so that the ramps run side by side, each
* running at least 40 us past the ramp's end
vin_ramp vin_ramp 0 pwl(0 0 {tramp*1e-6} {vdd})
ren_ramp vin_ramp en_ramp 1k
xldo_ramp vin_ramp 0 en_ramp vref vout_ramp schtill_ldo
rl_ramp vout_ramp 0 {rload}
xcload_ramp vout_ramp 0 cap_cmim w=258.2u l=258.2u

.csparam tstop={max(100e-6, tramp*1e-6 + 40e-6)}
.csparam tend={max(98e-6, tramp*1e-6 + 38e-6)}

.control
save v(vout_ramp) v(vin_ramp)
tran 5n $&tstop 0 10n

* check that the start ends in regulation
meas tran end_ramp avg v(vout_ramp) from=$&tend to=$&tstop
if (end_ramp lt 1.164) or (end_ramp gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the supply ramp"
end

* time the start from VIN reaching 1.5 V to the last exit from a 2% band
meas tran vin_up_ramp when v(vin_ramp)=1.4999 rise=1
let outside = (abs(v(vout_ramp) - end_ramp) gt 0.02*end_ramp) and (time ge vin_up_ramp)
let last_exit = vecmax(outside*time)
let t_supply_us = (last_exit - vin_up_ramp)*(last_exit gt vin_up_ramp)*1e6
print t_supply_us

* report the peak of the start
meas tran peak_ramp max v(vout_ramp) from=0 to=$&tstop
let vout_peak_v = peak_ramp
print vout_peak_v
.endc

.end
