schtill startup: EN edges and two re-enables at full supply

.param vdd=1.8 ven=1.2 vref=1.0 rload=1e9

* supply and reference
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k

* enable held at 0.3 V, raised at 5 us, dropped at 25 us for 5 us and at 50 us
* for 1.5 us, so that the no-load output is left near 0.3 V and near 0.8 V
ven ensrc 0 pwl(0 0.3 5u 0.3 5.1u {ven} 25u {ven} 25.1u 0 30u 0 30.1u {ven} 50u {ven} 50.1u 0 51.5u 0 51.6u {ven})
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
rl vout 0 {rload}
xcload vout 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout) v(en)
tran 5n 72u 0 10n

* write EN and the output for the datasheet's curve
set wr_singlescale
set wr_vecnames
wrdata startup_wave.dat v(en) v(vout)

* check the output while EN is held at 0.3 V
meas tran vout_hold max v(vout) from=0 to=5u
if vout_hold gt 50m
  echo "Error: VOUT rises above 50 mV while EN is held at 0.3 V"
end

* check that every enable ends in regulation, each within 20 us of its edge
meas tran vout_final avg v(vout) from=23u to=25u
meas tran vout_end avg v(vout) from=48u to=50u
meas tran vout_short_end avg v(vout) from=69.5u to=71.5u
if (vout_final lt 1.164) or (vout_final gt 1.236) or (vout_end lt 1.164) or (vout_end gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of an enable"
end
if (vout_short_end lt 1.164) or (vout_short_end gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the end of an enable"
end

* time the last exit from a 2% band after the first edge
let outside = (abs(v(vout) - vout_final) gt 0.02*vout_final) and (time ge 5u) and (time lt 25u)
let last_exit = vecmax(outside*time)
let t_settle_us = (last_exit - 5u)*(last_exit gt 5u)*1e6
print t_settle_us

* report the peak of every enable
meas tran vout_first max v(vout) from=5u to=25u
meas tran vout_again max v(vout) from=30u to=50u
meas tran vout_short max v(vout) from=51.5u to=71.5u
let vout_peak_v = vout_first
print vout_peak_v
let vout_peak_v = vout_again
print vout_peak_v
let vout_peak_v = vout_short
print vout_peak_v
.endc

.end
