schtill startup: enable with EN first held low, then a re-enable from a partly charged output

.param vdd=1.8 ven=1.2 vref=1.0 rload=1e9

* supply and reference
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k

* enable held at 0.3 V, raised at 5 us, dropped at 25 us, raised again at 30 us
ven ensrc 0 pwl(0 0.3 5u 0.3 5.1u {ven} 25u {ven} 25.1u 0 30u 0 30.1u {ven})
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
rl vout 0 {rload}
xcload vout 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout)
tran 5n 45u 0 10n

* check the output while EN is held at 0.3 V
meas tran vout_hold max v(vout) from=0 to=5u
if vout_hold gt 50m
  echo "Error: VOUT rises above 50 mV while EN is held at 0.3 V"
end

* check that both enables end in regulation
meas tran vout_final avg v(vout) from=23u to=25u
meas tran vout_end avg v(vout) from=43u to=45u
if (vout_final lt 1.164) or (vout_final gt 1.236) or (vout_end lt 1.164) or (vout_end gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of an enable"
end

* time the last exit from a 2% band after the first edge
let outside = (abs(v(vout) - vout_final) gt 0.02*vout_final) and (time ge 5u) and (time lt 25u)
let last_exit = vecmax(outside*time)
let t_settle_us = (last_exit - 5u)*(last_exit gt 5u)*1e6
print t_settle_us

* report the peak of the first enable and of the re-enable
meas tran vout_first max v(vout) from=5u to=25u
meas tran vout_again max v(vout) from=30u to=45u
let vout_peak_v = vout_first
print vout_peak_v
let vout_peak_v = vout_again
print vout_peak_v
.endc

.end
