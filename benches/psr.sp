schtill psr: supply rejection at 10 mA

.param vdd=1.8 ven=1.2 vref=1.0

* supply with ripple, reference and enable
vin vin 0 dc {vdd} ac 1
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 {ven}
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo

* load, 10 mA at 1.2 V
rload vout 0 120
xcload vout 0 cap_cmim w=258.2u l=258.2u


.control
* Find the operating point by a 100 us transient from the full supply, which
* passes the enable logic and the start-up as in use; Newton, gmin and source
* stepping can each end in a state where the regulator is still off.
optran 0 0 0 10n 100u 0
op
let vout_dc = v(vout)
print vout_dc


* void the run when the operating point does not regulate
if (vout_dc lt 1.164) or (vout_dc gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the operating point"
end

save v(vout)
ac dec 20 100 10meg
meas ac gain_10k find vdb(vout) at=10k
meas ac gain_1m find vdb(vout) at=1meg
let psr_10k_db = -gain_10k
let psr_1m_db = -gain_1m
print psr_10k_db psr_1m_db

.endc

.end
