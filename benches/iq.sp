schtill iq: quiescent current at no load

.param vdd=1.8 ven=1.2 vref=1.0

* supply, reference and enable
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 pwl(0 0 1u 0 1.1u {ven})
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
xcload vout 0 cap_cmim w=258.2u l=258.2u

.control
save v(vout) i(vin)
tran 5n 40u 0 20n

* void the run when the output does not regulate
meas tran vout_low min v(vout) from=30u to=40u
meas tran vout_high max v(vout) from=30u to=40u
if (vout_low lt 1.164) or (vout_high gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V after start-up"
end

* take the supply current once settled
meas tran iq_avg avg i(vin) from=30u to=40u
let iq_ua = -iq_avg*1e6
print iq_ua
.endc

.end
