.subckt ldo_1v0 vin vss vref vout vfb en_h ib_ota ib_pass tap
xota vin vss vfb vref gate en_h ib_ota ss ota
* C_ss 76 um square (8.7 pF at tt). With the OTA's ib/16 the ramp asks for 0.63 to 0.80 of the
* current limit with 500 uA of load, the highest at ff with wcs resistors and 0 C, where the
* limit is lowest.
xss vin vss en_h ss vfb softstart side=76
xpass vin vss gate vout en_h ib_pass tap pass_1v0
xdiv vout vfb vss div
* wiring estimate of vfb between the divider and the OTA input
cvfb vfb vss 10f
* wiring estimates of the OTA's bias input and output, moved up from ota.sp
cib_ota ib_ota vss 3f
cgate gate vss 3f
.ends ldo_1v0
