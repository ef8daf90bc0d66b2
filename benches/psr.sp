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

* second copy with the main loop broken at FB to INN for AC, a design aid only
xcoreo vin 0 en vref vouto vouto fbo inno schtill_core
lbreak fbo inno 1k
cbreak inno 0 1
rloado vouto 0 120
xcloado vouto 0 cap_cmim w=258.2u l=258.2u

.control
op
let vout_dc = v(vout)
let vouto_dc = v(vouto)
print vout_dc vouto_dc

* void the run when the operating point does not regulate
if (vout_dc lt 1.164) or (vout_dc gt 1.236)
  echo "Error: VOUT is outside 1.164 to 1.236 V at the operating point"
end

save v(vout) v(vouto)
ac dec 20 100 10meg
meas ac gain_10k find vdb(vout) at=10k
meas ac gain_1m find vdb(vout) at=1meg
meas ac gain_open_10k find vdb(vouto) at=10k
let psr_10k_db = -gain_10k
let psr_1m_db = -gain_1m
print psr_10k_db psr_1m_db

* report the open-loop figure only where the broken copy found its regulating state
if (vouto_dc lt 1.164) or (vouto_dc gt 1.236)
  echo "open-loop copy: VOUT is outside 1.164 to 1.236 V at its operating point, so psr_open_10k_db is left out"
else
  let psr_open_10k_db = -gain_open_10k
  print psr_open_10k_db
end
.endc

.end
