schtill startup_ramp: a slow supply ramp with EN tied to VIN

.param vdd=1.8 ven=1.2 vref=1.0 rload=1e9

* reference
vref refsrc 0 {vref}
rref refsrc vref 10k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice

* supply ramp of 200 us, EN tied to VIN through 1 kOhm, so that the output
* follows the supply once the undervoltage hold lets go
vin_slow vin_slow 0 pwl(0 0 200u {vdd})
ren_slow vin_slow en_slow 1k
xldo_slow vin_slow 0 en_slow vref vout_slow schtill_ldo
rl_slow vout_slow 0 {rload}
xcload_slow vout_slow 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout_slow) v(vin_slow)
tran 5n 220u 0 10n

* write the ramp and the output for the datasheet's curve
set wr_singlescale
set wr_vecnames
wrdata startup_ramp_wave.dat v(vin_slow) v(vout_slow)

* check that the ramp ends in regulation
meas tran end_slow avg v(vout_slow) from=218u to=220u
if (end_slow lt 1.164) or (end_slow gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of the supply ramp"
end

* report the peak of the start
meas tran peak_slow max v(vout_slow) from=0 to=220u
let vout_peak_v = peak_slow
print vout_peak_v
.endc

.end
