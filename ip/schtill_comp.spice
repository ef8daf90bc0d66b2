* schtill compensation capacitors

.subckt schtill_comp VIN GND VOUT X N1 N1S IN_N IN_P IN_C G

* every capacitor is a whole number of 1 pF units (25.8 um square)
xcm X VOUT cap_cmim w=51.6u l=51.6u  ; Cm 4 pF, outer Miller into the mirror diode node, not N1, to keep the feedback negative
xcn1 N1 GND cap_cmim w=44.7u l=44.7u  ; C_N1a 3 pF, the part of C_N1 that stays at full load; to GND, so that on a rising supply it takes from N1 most of the current that Cm draws through the mirror diode
xcn1b N1S VIN cap_cmim w=57.7u l=57.7u  ; C_N1b 5 pF, switched onto N1 at light load, so C_N1 is 8 pF there
xcfn IN_N VOUT cap_cmim w=36.5u l=36.5u  ; Cf 2 pF for each feedback half-cell, carries zero load
xcfp IN_P VOUT cap_cmim w=36.5u l=36.5u  ; as xcfn
xcc G VOUT cap_cmim w=81.6u l=81.6u  ; Cc 10 pF passive Miller across the pass device, holds 100 uA to 1 mA at ff, -40 C
xcsc IN_C VOUT cap_cmim w=25.8u l=25.8u  ; Csc 1 pF, slope clamp pickup

.ends schtill_comp
