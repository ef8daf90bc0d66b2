* schtill regulator core

.subckt schtill_core VIN GND EN VREF VOUT VPT FB INN G GP

xbias VIN GND EN NB PB SHDN schtill_bias
xea VIN GND VREF INN X N1 N1S G NB SHDN ISNS schtill_ea
xccfb VIN GND IN_N IN_P IN_C G NB PB schtill_ccfb
xcomp VIN GND VOUT X N1 N1S IN_N IN_P IN_C GP schtill_comp
xpass VIN GP VPT ISNS schtill_pass
xdiv VOUT FB GND schtill_div

.ends schtill_core
