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

* load step, up at 15 us and down at 30 us
iload vout 0 pwl(0 0 15u 0 16u 10m 30u 10m 31u 0)

.control
save v(vout)
tran 5n 45u 0 10n

* levels before each edge and at the end
meas tran vout_before avg v(vout) from=14u to=15u
meas tran vout_loaded avg v(vout) from=29u to=30u
meas tran vout_after avg v(vout) from=44u to=45u
if (vout_before lt 1.164) or (vout_before gt 1.236) or (vout_after lt 1.164) or (vout_after gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V before the step or at the end"
end

* find the peak deviation of each edge
meas tran vout_dip min v(vout) from=15u to=30u
meas tran vout_peak max v(vout) from=30u to=45u
let dev_peak_mv = (vout_before - vout_dip)*1e3
print dev_peak_mv
let dev_peak_mv = (vout_peak - vout_loaded)*1e3
print dev_peak_mv

* time the last exit from a 1% band after each edge
let outside = (abs(v(vout) - vout_loaded) gt 0.01*vout_loaded) and (time ge 15u) and (time lt 30u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 15u)*(last_exit gt 15u)*1e6
print settle_us
let outside = (abs(v(vout) - vout_after) gt 0.01*vout_after) and (time ge 30u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 30u)*(last_exit gt 30u)*1e6
print settle_us
.endc

.end
