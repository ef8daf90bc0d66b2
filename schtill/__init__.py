# schtill verification scripts
