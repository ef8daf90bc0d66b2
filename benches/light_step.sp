schtill light_step: 0 to 100 uA load steps with 100 ns edges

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

* load step inside the conditionally stable range, up at 25 us and down at 55 us
iload vout 0 pwl(0 0 25u 0 25.1u 100u 55u 100u 55.1u 0)

.control
save v(vout)
tran 5n 85u 0 10n

* levels before each edge and at the end
meas tran vout_before avg v(vout) from=24u to=25u
meas tran vout_loaded avg v(vout) from=54u to=55u
meas tran vout_after avg v(vout) from=84u to=85u
if (vout_before lt 1.164) or (vout_before gt 1.236) or (vout_after lt 1.164) or (vout_after gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V before the step or at the end"
end

* find the peak deviation of each edge
meas tran vout_dip min v(vout) from=25u to=55u
meas tran vout_peak max v(vout) from=55u to=85u
let dev_peak_mv = (vout_before - vout_dip)*1e3
print dev_peak_mv
let dev_peak_mv = (vout_peak - vout_loaded)*1e3
print dev_peak_mv

* time the last exit from a 1% band after each edge
let outside = (abs(v(vout) - vout_loaded) gt 0.01*vout_loaded) and (time ge 25u) and (time lt 55u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 25u)*(last_exit gt 25u)*1e6
print settle_us
let outside = (abs(v(vout) - vout_after) gt 0.01*vout_after) and (time ge 55u)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - 55u)*(last_exit gt 55u)*1e6
print settle_us
.endc

.end
