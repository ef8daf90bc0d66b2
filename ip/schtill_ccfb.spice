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

.ends schtill_ccfb
