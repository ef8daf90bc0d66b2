* schtill error amplifier

.subckt schtill_ea VIN GND INP INN X N1 N1S G NB SHDN ISNS

* load-tracking bias
xsd ISNS ISNS GND GND sg13_hv_nmos w=16u l=1u ng=8  ; 8 units, takes the sense current of 17 nA to 25 uA
xtrk tail ISNS GND GND sg13_hv_nmos w=4u l=1u ng=2  ; 2 of 8 units, about 4 uA more tail at 10 mA
xtrx X ISNS GND GND sg13_hv_nmos w=2u l=1u  ; 1 of 8 units, raises gm at X with the tail
xtr1 N1 ISNS GND GND sg13_hv_nmos w=2u l=1u  ; balances xtrx

* stage 1 tail
xtail tail NB GND GND sg13_hv_nmos w=2u l=4u  ; half a bias unit, so gm1 is about 7 uS at zero load

* stage 1 pair
xinp X INP tail GND sg13_hv_nmos w=20u l=2u ng=4  ; VREF side; large area for about 1 mV input offset sigma
xinn N1 INN tail GND sg13_hv_nmos w=20u l=2u ng=4  ; FB side, so FB rising pulls N1 down

* stage 1 mirror load
xldx X X VIN VIN sg13_hv_pmos w=40u l=8u  ; large, because its mismatch reaches the input times gm at X over gm1
xld1 N1 X VIN VIN sg13_hv_pmos w=40u l=8u  ; matches xldx
xbx X NB GND GND sg13_hv_nmos w=32u l=8u  ; about 4 uA raises gm at X, so the Cm path stays capacitive past the main loop's crossing
xb1 N1 NB GND GND sg13_hv_nmos w=32u l=8u  ; balances xbx, so the pair sees no offset

* stage 2
xcs G N1 VIN VIN sg13_hv_pmos w=48u l=2u ng=4  ; 20 uA at about the mirror's Vsg, so N1 sits near X
xsink G NB GND GND sg13_hv_nmos w=40u l=2u ng=4  ; 20 bias units, five times the first cut, for gm2 Cm / (C_N1 C_Me) above 1.3 MHz at 10 mA

* N1 clamp near the point where stage 2 turns off
xrep1 r1 r1 VIN VIN sg13_hv_pmos w=4u l=2u  ; stage-2 replica near its current density, so the clamp sits about 0.15 V above the working point
xrep2 r2 r2 r1 VIN sg13_hv_pmos w=4u l=2u  ; level shift, matched by xclamp
xrepb r2 NB GND GND sg13_hv_nmos w=1u l=2u  ; half a bias unit
xclamp GND r2 N1 VIN sg13_hv_pmos w=4u l=2u  ; sinks the stage-1 current once N1 passes r1, so N1 recovers in well under 1 us

* shutdown pull-up of the pass gate
xshp shdnb SHDN VIN VIN sg13_hv_pmos w=1u l=0.45u  ; local inverter, no static current
xshn shdnb SHDN GND GND sg13_hv_nmos w=1u l=0.45u  ; minimum, drives one gate
xpull G shdnb VIN VIN sg13_hv_pmos w=4u l=0.45u  ; holds G at VIN while SHDN is high

* load-dependent part of C_N1
* C_N1b (in schtill_comp) joins N1 below about 1 mA, where zero load needs the
* stage-2 pole pair low, and drops out at full load, where the main loop needs it high.
xcsw N1S sw N1 GND sg13_hv_nmos w=20u l=0.5u ng=2  ; about 1 kOhm when on, against 32 kOhm of 5 pF at 1 MHz
xrsw N1S N1 GND rppd w=0.5u l=380u  ; 200 kOhm, holds N1S at N1 while the switch is off
xswp sw X VIN VIN sg13_hv_pmos w=5u l=8u  ; 1/8 of the mirror diode, about 0.5 uA
xswn sw ISNS GND GND sg13_hv_nmos w=4u l=1u ng=2  ; 2 of 8 sense units, overtakes xswp near 1.2 mA of load
xswd sw SHDN GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, opens the switch in shutdown

* shutdown holds
xhx X shdnb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds the mirror at VIN while SHDN is high, no current
xh1 N1 shdnb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xhx, so stage 2 and the pull-up agree on G
xht tail shdnb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xhx, puts both pair devices off
xhr1 r1 shdnb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xhx, for the clamp replica
xhr2 r2 shdnb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; as xhr1, so the clamp device is off
xhs ISNS SHDN GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, holds the sense diode at GND

.ends schtill_ea
