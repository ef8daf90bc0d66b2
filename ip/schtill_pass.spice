* schtill pass device

.subckt schtill_pass VIN G VPT ISNS

xpass VPT G VIN VIN sg13_hv_pmos w=1200u l=0.45u ng=120  ; 14 mA at ss, 85 C with Vsg 1.35 V and Vsd 0.3 V; 11 nA off at ff, 85 C, 2.5 V
xsense ISNS G VIN VIN sg13_hv_pmos w=2u l=0.45u  ; 1:600 copy, 17 uA at 10 mA, for the load-tracking bias

.ends schtill_pass
