.subckt ldo_1v0 vin vss vref vout vfb en_h ib_ota ib_pass tap
xota vin vss vfb vref gate en_h ib_ota ss ota
xss vin vss en_h ss vfb softstart side=74
xpass vin vss gate vout en_h ib_pass tap pass_1v0
xdiv vout vfb vss div
* wiring estimate of vfb between the divider and the OTA input
cvfb vfb vss 10f
* wiring estimates of the OTA's bias input and output, moved up from ota.sp
cib_ota ib_ota vss 3f
cgate gate vss 3f
.ends ldo_1v0
