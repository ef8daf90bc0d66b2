schtill cell_ea: DC gain from INP to G at zero load

.param vdd=1.8

* supply, reference on INN and one bias unit on NB
vin vin 0 {vdd}
vinn inn 0 1.0
inb vin nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u
isns vin isns 17n
vshdn shdn 0 0

* G closes the loop on INP for DC only, so the AC drive sees the open loop
lfb g inp 1e9
cin drive inp 1
vdrive drive 0 dc 0 ac 1

.include ../ip/schtill_ea.spice
xdut vin 0 inp inn x n1 n1s g nb shdn isns schtill_ea

.control
ac dec 1 1 1
let gain_db = db(mag(v(g)/v(inp)))
print gain_db
.endc

.end
