* schtill compensation capacitors

.subckt schtill_comp VIN VOUT X N1 IN_N IN_P IN_C G

xcm X VOUT cap_cmim w=73u l=73u  ; Cm 8 pF, outer Miller, into the mirror diode node, not N1, to keep the feedback negative
xcn1 N1 VIN cap_cmim w=73u l=73u  ; C_N1 8 pF to VIN, dominant node of the main loop, follows the supply
xcfn IN_N VOUT cap_cmim w=25.8u l=25.8u  ; Cf 1 pF for each feedback half-cell
xcfp IN_P VOUT cap_cmim w=25.8u l=25.8u  ; as xcfn
xcc G VOUT cap_cmim w=51.6u l=51.6u  ; Cc 4 pF passive Miller across the pass device, keeps the inner loop single-pole above the feedback stage's corner
xcsc IN_C VOUT cap_cmim w=25.8u l=25.8u  ; Csc 1 pF, slope clamp pickup

.ends schtill_comp
