.subckt ldo_0v5 vin vss vref vout en_h ib_ota ib_pass
xota vin vss vout vref gate en_h ib_ota ota
xpass vin vss gate vout en_h ib_pass pass_0v5
.ends ldo_0v5
