* schtill error amplifier

.subckt schtill_ea VIN GND INP INN X N1 G NB SHDN

* stage 1 tail
xtail tail NB GND GND sg13_hv_nmos w=4u l=2u  ; 2 bias units, 2 uA; long channel stays saturated at 0.2 V

* stage 1 pair, degenerated
xinp X INP sp GND sg13_hv_nmos w=20u l=2u ng=4  ; VREF side; large area for about 1 mV input offset sigma
xinn N1 INN sn GND sg13_hv_nmos w=20u l=2u ng=4  ; FB side, so FB rising pulls N1 down
xrsp sp tail GND rppd w=0.5u l=197u  ; 100 kOhm cuts gm1 to about 8 uS so that the main loop stays below the inner loop at zero load
xrsn sn tail GND rppd w=0.5u l=197u  ; matches xrsp; 0.1 V drop leaves the tail 0.2 V at ss, -40 C

* stage 1 mirror load
xldx X X VIN VIN sg13_hv_pmos w=40u l=8u  ; 5 uA with xbx; large, because its mismatch reaches the input times gm at X over gm1, about 16
xld1 N1 X VIN VIN sg13_hv_pmos w=40u l=8u  ; matches xldx
xbx X NB GND GND sg13_hv_nmos w=32u l=8u  ; about 4 uA raises gm at X, so the Cm path stays capacitive past the main loop's crossing; large for the same reason as xldx
xb1 N1 NB GND GND sg13_hv_nmos w=32u l=8u  ; balances xbx, so the pair sees no offset

* stage 2, degenerated
xrs2 VIN s2 GND rppd w=0.5u l=39.4u  ; 20 kOhm lowers gm2 with the same reason as xrsp
xcs G N1 s2 VIN sg13_hv_pmos w=24u l=2u  ; wide so that N1 keeps range at ss, -40 C and 1.5 V
xsink G NB GND GND sg13_hv_nmos w=8u l=2u  ; 4 bias units, 4 uA

* N1 clamp near the point where stage 2 turns off
xrep1 r1 r1 VIN VIN sg13_hv_pmos w=4u l=2u  ; stage-2 replica near its current density, so the clamp sits about 0.15 V above the working point
xrep2 r2 r2 r1 VIN sg13_hv_pmos w=4u l=2u  ; level shift, matched by xclamp
xrepb r2 NB GND GND sg13_hv_nmos w=1u l=2u  ; half a bias unit
xclamp GND r2 N1 VIN sg13_hv_pmos w=4u l=2u  ; sinks the stage-1 current once N1 passes r1, so N1 recovers in well under 1 us

* shutdown pull-up of the pass gate
xshp shdnb SHDN VIN VIN sg13_hv_pmos w=1u l=0.45u  ; local inverter, no static current
xshn shdnb SHDN GND GND sg13_hv_nmos w=1u l=0.45u  ; minimum, drives one gate
xpull G shdnb VIN VIN sg13_hv_pmos w=4u l=0.45u  ; holds G at VIN while SHDN is high

.ends schtill_ea
