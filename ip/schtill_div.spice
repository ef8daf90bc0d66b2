* schtill feedback divider

.subckt schtill_div VOUT FB GND

* six equal units, 4 kOhm each
xr1 VOUT FB GND rppd w=2.5u l=38.9u  ; 2.5 um wide for a small ratio mismatch
xr2 FB n2 GND rppd w=2.5u l=38.9u  ; as xr1
xr3 n2 n3 GND rppd w=2.5u l=38.9u  ; as xr1
xr4 n3 n4 GND rppd w=2.5u l=38.9u  ; as xr1
xr5 n4 n5 GND rppd w=2.5u l=38.9u  ; as xr1
xr6 n5 GND GND rppd w=2.5u l=38.9u  ; 24 kOhm in all, 50 uA at 1.2 V, so the pass device's gm at zero load keeps the pass-gate loop's pole clear of its crossing; equal units keep the ratio free of head resistance

.ends schtill_div
