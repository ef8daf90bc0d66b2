* schtill pass device

.subckt schtill_pass VIN G VPT ISNS

xpass VPT G VIN VIN sg13_hv_pmos w=1800u l=0.45u ng=180  ; 10 mA at ss, 85 C with Vsd 0.3 V and G near 0.45 V, so the stage-2 sink keeps its gain
xsense ISNS G VIN VIN sg13_hv_pmos w=3u l=0.45u  ; 1:600 copy, 17 uA at 10 mA, for the load-tracking bias

.ends schtill_pass
