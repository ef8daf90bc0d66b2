schtill loop_g: Tian probe at the pass gate over load

.param vdd=1.8 ven=1.2 vref=1.0 iload=0
.param acv_vpt=0 aci_vpt=0 acv_fb=0 aci_fb=0 acv_g=0 aci_g=0

* supply, reference and enable
vin vin 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 10k
ven ensrc 0 {ven}
ren ensrc en 1k

.include ../ip/schtill_core.spice
xcore vin 0 en vref vout vpt fb inn g gp schtill_core
xcload vout 0 cap_cmim w=258.2u l=258.2u
* The load fades out below 0.8 V, so that the operating point cannot settle with
* VOUT low; at 1.2 V it draws iload within 1e-6 and adds under 0.2 uS.
bload vout 0 i={iload}*0.5*(1 + tanh((v(vout) - 0.8)/0.05))

* Tian probes, a series source and an injected current each. All three stay
* in every loop deck, so that the decks solve the same matrix.
vtian_vpt vpt vout dc 0 ac {acv_vpt}
itian_vpt 0 vout dc 0 ac {aci_vpt}
vtian_fb fb inn dc 0 ac {acv_fb}
itian_fb 0 inn dc 0 ac {aci_fb}
vtian_g g gp dc 0 ac {acv_g}
itian_g 0 gp dc 0 ac {aci_g}

.control
* Find every operating point by a 30 us transient from the full supply, which
* passes the enable logic and the start-up as in use; Newton, gmin and source
* stepping can each end in a state where the regulator is still off. The
* start-up ends within 15 us at every corner, and 30 us gives the margins of
* 60 us within 0.1 deg in about half the time. Steps of 100 ns were faster but
* lost two of about ninety loads to a timestep too small.
* A reset restores ngspice's own settings, so optran follows each one.
set wr_singlescale
set wr_vecnames

* sweep zero load and 20 log-spaced loads from 10 uA to 10 mA
let index = 0
foreach load 0 1e-05 1.438e-05 2.069e-05 2.976e-05 4.281e-05 6.158e-05 8.859e-05 0.0001274 0.0001833 0.0002637 0.0003793 0.0005456 0.0007848 0.001129 0.001624 0.002336 0.00336 0.004833 0.006952 0.01
  if index lt 10
    set tag = "0$&index"
  else
    set tag = "$&index"
  end
  if index eq 0
    echo "$tag $load" > tian_loads.dat
  else
    echo "$tag $load" >> tian_loads.dat
  end
  alterparam iload = $load

  * measure the G probe, voltage then current injection
  alterparam acv_g = 1
  alterparam aci_g = 0
  reset
  optran 0 0 0 10n 30u 0
  ac dec 40 10 3g
  alterparam acv_g = 0
  alterparam aci_g = 1
  reset
  optran 0 0 0 10n 30u 0
  ac dec 40 10 3g
  wrdata tian_g_{$tag}.dat ac1.v(g) ac1.v(gp) ac1.i(vtian_g) ac2.v(g) ac2.v(gp) ac2.i(vtian_g)
  destroy all
  alterparam aci_g = 0

  let index = index + 1
end
.endc

.end
