* schtill pass device

.subckt schtill_pass VIN G VPT

xpass VPT G VIN VIN sg13_hv_pmos w=1200u l=0.45u ng=120  ; 14 mA at ss, 85 C with Vsg 1.35 V and Vsd 0.3 V; 11 nA off at ff, 85 C, 2.5 V

.ends schtill_pass
