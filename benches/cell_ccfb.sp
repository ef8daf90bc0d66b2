schtill cell_ccfb: transconductance from VOUT through Cf into G at 100 kHz

.param vdd=1.8

* supply and one bias unit for each of NB and PB
vin vin 0 {vdd}
inb vin nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u
ipb pb 0 1u
xpb pb pb vin vin sg13_hv_pmos w=4u l=2u

* both inputs coupled to one AC source, G held near its working level
vout vout 0 dc 1.2 ac 1
cfn vout in_n 1u
cfp vout in_p 1u
vg g 0 {vdd/2}

.include ../ip/schtill_ccfb.spice
xdut vin 0 in_n in_p in_c g nb pb schtill_ccfb

.control
ac lin 1 100k 100k
let gmf_us = mag(i(vg))*1e6
print gmf_us
.endc

.end
