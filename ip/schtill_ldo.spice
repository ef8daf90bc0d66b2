* schtill regulator

.subckt schtill_ldo VIN GND EN VREF VOUT

xcore VIN GND EN VREF VOUT VOUT FB FB G G schtill_core

.ends schtill_ldo
