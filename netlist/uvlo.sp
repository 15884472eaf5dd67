.subckt uvlo vin vss en_hb tap
* The switch is at the top, so in power-down the string and tap sit at vss
* and no current flows. At vin = 3.3 V tap stays near 0.92 V, under vka, so
* the lv comparator input never sees more than its own supply.

* SWITCH
xmp_switch top en_hb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u  ; near 10 kohm at vin = 1.7 V and ss by hand, 0.1 % of the string

* STRING
* Five units above tap and two below, about 1.5 Mohm each. xr5 sets the ratio
* to 0.279, so vin_ok rises near 1.70 V against the 95 % tap.
xr1 top t1 vss rhigh w=0.5u l=520u
xr2 t1 t2 vss rhigh w=0.5u l=520u
xr3 t2 t3 vss rhigh w=0.5u l=520u
xr4 t3 t4 vss rhigh w=0.5u l=520u
xr5 t4 tap vss rhigh w=0.5u l=504u
xr6 tap t6 vss rhigh w=0.5u l=500u
xr7 t6 vss vss rhigh w=0.5u l=500u

* WIRING
cw_top top vss 5f
cw_tap tap vss 5f
.ends uvlo
