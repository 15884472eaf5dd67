.subckt ldo_0v5 vin vss vref vout en_h ib_ota ib_pass tap
xota vin vss vout vref gate en_h ib_ota ss ota
* C_ss 31 um square (1.4 pF at tt), so the ramp with 50 uA of load asks for 0.79 of what the pass
* gives at ss, 0 C and 1.8 V
xss vin vss en_h ss vout softstart side=31
xpass vin vss gate vout en_h ib_pass tap pass_0v5
* wiring estimates of the OTA's bias input and output, moved up from ota.sp
cib_ota ib_ota vss 3f
cgate gate vss 3f
.ends ldo_0v5
