* schtill feedback divider

.subckt schtill_div VOUT FB GND

* six equal units, 10 kOhm each
xr1 VOUT FB GND rppd w=1u l=38.9u  ; 1 um wide for a small ratio mismatch
xr2 FB n2 GND rppd w=1u l=38.9u  ; as xr1
xr3 n2 n3 GND rppd w=1u l=38.9u  ; as xr1
xr4 n3 n4 GND rppd w=1u l=38.9u  ; as xr1
xr5 n4 n5 GND rppd w=1u l=38.9u  ; as xr1
xr6 n5 GND GND rppd w=1u l=38.9u  ; 60 kOhm in all, 20 uA at 1.2 V, the least current that keeps zero load stable; equal units keep the ratio free of head resistance

.ends schtill_div
