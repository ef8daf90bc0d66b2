* schtill capacitive-coupled feedback stage

.subckt schtill_ccfb VIN GND IN_N IN_P IN_C G NB PB

* NMOS half-cell
xbn dn PB VIN VIN sg13_hv_pmos w=8u l=2u  ; 2 bias units
xn1 dn IN_N GND GND sg13_hv_nmos w=10u l=0.45u  ; weak inversion, about 50 uS at 2 uA; short for a small drain node
xrn IN_N dn GND rppd w=0.5u l=197u  ; Rf 100 kOhm, gm Rf about 5
xn2 G dn GND GND sg13_hv_nmos w=10u l=0.45u  ; 1:1, 2 uA sink into G

* PMOS half-cell
xbp dp NB GND GND sg13_hv_nmos w=4u l=2u  ; 2 bias units
xp1 dp IN_P VIN VIN sg13_hv_pmos w=10u l=0.45u  ; as xn1, weak inversion at 2 uA
xrp IN_P dp GND rppd w=0.5u l=197u  ; Rf 100 kOhm
xp2 G dp VIN VIN sg13_hv_pmos w=10u l=0.45u  ; 1:1, 2 uA source into G, balances xn2

* slope clamp, no current at rest
xcd IN_C IN_C GND GND sg13_hv_nmos w=1u l=1u  ; small diode, so 1 pF at 2 V/us turns it well on
xcm cm IN_C GND GND sg13_hv_nmos w=10u l=1u ng=2  ; 1:10
xcp cm cm VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2  ; short, for a fast mirror into xcl
xcl G cm VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2  ; lifts G with Csc dV/dt times 10

* shutdown holds
* No SHDN reaches this cell, so sd is made from NB and PB, which are both at
* their rails only while the bias is off.
xsdp sd NB PB VIN sg13_hv_pmos w=0.5u l=20u  ; long, lifts sd from PB only while NB is low; about 0.1 uA at 2.5 V, 85 C
xsdn sd NB GND GND sg13_hv_nmos w=2u l=2u  ; one NB unit, outruns xsdp while the bias runs
xsip sdb sd VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverter
xsin sdb sd GND GND sg13_hv_nmos w=0.5u l=0.5u  ; as xsip
xhn dn sd GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, holds the NMOS half-cell and IN_N at GND
xhp dp sdb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds the PMOS half-cell and IN_P at VIN
xhc IN_C sd GND GND sg13_hv_nmos w=0.5u l=0.5u  ; minimum, holds the clamp diode at GND
xhm cm sdb VIN VIN sg13_hv_pmos w=0.5u l=0.5u  ; minimum, holds the clamp mirror at VIN, so xcl is off

.ends schtill_ccfb
