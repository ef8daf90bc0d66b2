schtill step: 0 to 10 mA load step with 1 us edges

.param vdd=1.8 ven=1.2 vref=1.0

* supply, reference and enable
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 0.5u 0 0.6u {ven})
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
xcload vout 0 cap_cmim w=258.2u l=258.2u

* load step after start-up has settled at every corner, up at 25 us and down at 45 us
iload vout 0 pwl(0 0 25u 0 26u 10m 45u 10m 46u 0)

.control
save v(vout) @iload[current]
tran 5n 65u 0 10n

* write the output and the load current for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata step_wave.dat v(vout) @iload[current]

* levels before each edge and at the end
meas tran vout_before avg v(vout) from=24u to=25u
meas tran vout_loaded avg v(vout) from=44u to=45u
meas tran vout_after avg v(vout) from=64u to=65u
if (vout_before lt 1.164) or (vout_before gt 1.236) or (vout_after lt 1.164) or (vout_after gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V before the step or at the end"
end

* find the peak deviation of each edge
meas tran vout_dip min v(vout) from=25u to=45u
meas tran vout_peak max v(vout) from=45u to=65u
let dev_peak_mv = (vout_before - vout_dip)*1e3
print dev_peak_mv
let dev_peak_mv = (vout_peak - vout_loaded)*1e3
print dev_peak_mv

* time the last exit from a 1% band after each edge
let outside = (abs(v(vout) - vout_loaded) gt 0.01*vout_loaded) and (time ge 25u) and (time lt 45u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 25u)*(last_exit gt 25u)*1e6
print settle_us
let outside = (abs(v(vout) - vout_after) gt 0.01*vout_after) and (time ge 45u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 45u)*(last_exit gt 45u)*1e6
print settle_us
.endc

.end
