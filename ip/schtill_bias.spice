* schtill bias block

.subckt schtill_bias VIN GND EN NB PB SHDN

* beta multiplier
xn1 nbc nbc GND GND sg13_hv_nmos w=2u l=2u  ; one NB unit, so NB copies its gate voltage
xn2a pbc nbc nres GND sg13_hv_nmos w=2u l=2u  ; four separate units make the 1:4 pair match
xn2b pbc nbc nres GND sg13_hv_nmos w=2u l=2u  ; as xn2a
xn2c pbc nbc nres GND sg13_hv_nmos w=2u l=2u  ; as xn2a
xn2d pbc nbc nres GND sg13_hv_nmos w=2u l=2u  ; as xn2a
xr1 nres GND GND rppd w=0.5u l=150u  ; 76.3 kOhm at tt, 27 C, sets 1 uA
xp1 nbc pbc VIN VIN sg13_hv_pmos w=4u l=2u  ; one PB unit, 1:1 mirror
xp2 pbc pbc VIN VIN sg13_hv_pmos w=4u l=2u  ; as xp1

* bias outputs
xp3 NB pbc VIN VIN sg13_hv_pmos w=4u l=2u  ; PB unit, copies the core current
xn3 NB NB GND GND sg13_hv_nmos w=2u l=2u  ; NB unit diode
xn4 PB nbc GND GND sg13_hv_nmos w=2u l=2u  ; NB unit, copies the core current
xp4 PB PB VIN VIN sg13_hv_pmos w=4u l=2u  ; PB unit diode
xn5 NB off GND GND sg13_hv_nmos w=1u l=0.5u  ; clears 42 unit gates within 10 ns
xp5 PB on VIN VIN sg13_hv_pmos w=1u l=0.5u  ; as xn5, for 8 unit gates

* sleep clamps
xp6 pbc wake VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds a gate node only
xn6 nbc sleep GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp6

* start-up
xp7 nbc kick st VIN sg13_hv_pmos w=0.5u l=2u  ; 6 to 37 uA into nbc while kick is low
xp9 st sleep VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum switch, xp7 sets the current
xp8 kick pbc VIN VIN sg13_hv_pmos w=1u l=1u  ; lifts kick within 0.3 us once the core runs
xn9 kick sleep GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, rearms kick in sleep
xc1 kick GND cap_cmim w=8u l=8u  ; 97 fF holds kick low against junction coupling on a supply ramp
xn7 st sleep GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, holds st low in sleep, where xp7 and xp9 are both off

* wake detector
* The comparator leaker runs on the core current, so this coarse stage starts the core first.
xn10 wakeb EN GND GND sg13_hv_nmos w=10u l=1u  ; wide, trips at least 90 mV below the enable comparator
xp10a wakeb on lk1 VIN sg13_hv_pmos w=0.3u l=10u  ; long pair, 0.1 to 1 uA, off once enabled
xp10b lk1 on VIN VIN sg13_hv_pmos w=0.3u l=10u  ; as xp10a
xc2 wakeb VIN cap_cmim w=4u l=4u  ; 25 fF keeps the core asleep on a supply ramp with EN low
xp11 wake wakeb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverter
xn11 wake wakeb GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp11
xp12 sleep wake VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverter
xn12 sleep wake GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp12

* enable comparator
xn13 enb EN GND GND sg13_hv_nmos w=0.55u l=10u  ; W/L 1/18 puts 60 nA at 0.65 to 0.85 V
xp13 enb pbc VIN VIN sg13_hv_pmos w=1.2u l=10u  ; 60 nA from the core, sets the falling trip
xp14 hys pbc VIN VIN sg13_hv_pmos w=0.3u l=10u  ; adds 15 nA until enabled, 40 mV of hysteresis
xp15 enb on hys VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum switch, drops xp14 once enabled
xp16 enb kick VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds enb high until the core runs

* schmitt trigger
xp17 sp enb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum logic
xp18 on enb sp VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xp17
xp19 sp on GND VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xp17
xn17 sn enb GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp17
xn18 on enb sn GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp17
xn19 sn on VIN GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp17
xn23 sp sleep GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, holds sp low in sleep, where only xp19 reaches it

* undervoltage hold
* The trip input is VIN through a short RC that only filters supply dips, so
* a supply ramp of any rate is followed from the trip on.
xruv VIN vf GND rhigh w=0.5u l=735u  ; 2 MOhm, high-sheet poly keeps it short
xcuv vf GND cap_cmim w=18.2u l=18.2u  ; 0.5 pF, about 1 us with xruv at tt, 2 us at ss, -40 C
xuva ud vf us GND sg13_hv_nmos w=16u l=1u  ; two gate drops set the trip; wide, so it stays under 1.45 V at ss, -40 C
xuvb us us GND GND sg13_hv_nmos w=16u l=1u  ; as xuva
xuvc uv wake ud GND sg13_hv_nmos w=1u l=0.5u  ; cuts the stack off uv in sleep, so xuvp draws no current and the stack rests at GND
xuvp uv wake VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds uv high in sleep, so the hold is on when the core wakes
xuvi uv pbc VIN VIN sg13_hv_pmos w=0.6u l=10u  ; about 30 nA from the core
xuvh uvh pbc VIN VIN sg13_hv_pmos w=0.3u l=10u  ; about 15 nA more while held, for 40 to 60 mV of hysteresis
xuvs uvh vok uv VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum switch, drops xuvh once VIN is good
xuvip vok uv VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverter
xuvin vok uv GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xuvip
xuvl enb vok VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds enb high like xp16 while VIN is short

* shutdown outputs
xp20 off on VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverter
xn20 off on GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xp20
xp21 SHDN on VIN VIN sg13_hv_pmos w=4u l=0.5u  ; swings 1 pF in 20 ns or less
xn21 SHDN on GND GND sg13_hv_nmos w=2u l=0.5u  ; as xp21

.ends schtill_bias
