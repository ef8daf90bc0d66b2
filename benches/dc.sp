schtill dc: output over load at the run's supply

.param vdd=1.8 ven=1.2 vref=1.0

* supply, reference and enable
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 {ven}
ren ensrc en 1k

.include ../ip/schtill_core.spice
.include ../ip/schtill_ldo.spice
xldo vin 0 en vref vout schtill_ldo
iload vout 0 0
xcload vout 0 cap_cmim w=258.2u l=258.2u

.control
* Lengthen the transient fallback after Newton, gmin and source stepping to
* 100 us in 10 ns steps. One mismatch sample in 600 (tt, 2.5 V) failed all
* three and then ngspice's own 10 us fallback in 100 ns steps, and one in 200
* (ss_cold, 2.5 V) found no point from the end of a 60 us fallback.
optran 1 1 1 10n 100u 0

* Let Newton follow the sweep from the last point for up to 1000 iterations.
* With the default 50 one mismatch sample (ff_cold, 2.5 V) lost the point at
* 9.25 mA, and the fallback, which starts from zero with the full load on the
* ideal sink, left VOUT at -14.8 V.
option itl2=1000
save v(vout)
dc iload 0 10m 0.25m
meas dc vout_min_v min v(vout)
meas dc vout_max_v max v(vout)
.endc

.end
