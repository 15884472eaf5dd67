.subckt witra_core vin vka vss vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5

* REFERENCE
* The 4 uA bleed sink lands on vout_1v0, so the rail's lightest load is 5 uA with the divider.
xref vka vss ref_en trim0 trim1 trim2 trim3 vref vhi vtap ready ib_ota1 ib_ota2 ib_pass1 ib_pass2 vout_1v0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 ib_cmp7 ref
* wiring outside the cell on the reference's port nets, moved up from ref.sp
cwire_vhi vhi vss 30f
cwire_vref vref vss 20f
cwire_ready ready vss 5f

* ENABLES TO THE INPUT RAIL
xls1 vka vin vss en_1v0 en_h1 en_h1b lvlshift
xls5 vka vin vss en_0v5 en_h5 en_h5b lvlshift
xlsr vka vin vss ref_en ref_en_h ref_en_hb lvlshift

* RAILS
xldo1 vin vss vref vout_1v0 vfb en_h1 ib_ota1 ib_pass1 tap_1v0 ldo_1v0
xldo5 vin vss vref vout_0v5 en_h5 ib_ota2 ib_pass2 tap_0v5 ldo_0v5

* INPUT-RAIL LOCKOUT
* The divider is switched by the complementary shifter output, so it is off whenever ref_en is
* low or vka is absent.
xuvlo vin vss ref_en_hb vin_tap uvlo
xok vka vss vin_tap vtap vin_ok ref_en ib_cmp5 pgcmp

* POWER-GOOD WINDOW
* Each rail is good above the 95 % tap and below vhi. Every comparator is enabled with the
* reference, and a disabled one holds its output low.
xpg1 vka vss vfb vtap above_1v0 ref_en ib_cmp1 pgcmp
xpg5 vka vss vout_0v5 vtap above_0v5 ref_en ib_cmp2 pgcmp
xov1 vka vss vfb vhi over_1v0 ref_en ib_cmp3 ovcmp
xov5 vka vss vout_0v5 vhi over_0v5 ref_en ib_cmp4 ovcmp
xwin1 vka vss above_1v0 over_1v0 pg_1v0 pgwin
xwin5 vka vss above_0v5 over_0v5 pg_0v5 pgwin

* OVER-SHOOT DISCHARGE
* The 0.5 V rail's light-load wake overshoots past its window, and its 0.5 uA bleed alone takes
* about 100 us to bring it back. A comparator on the bleed's 98.5 % tap against vref turns on a
* 9 uA sink above about +1.2 % of vref and off below about +0.75 %, under the window's own trip.
xdc5 vka vss tap_0v5 vref discharge_0v5 ref_en ib_cmp6 ovcmp
xdis5 vout_0v5 vss discharge_0v5 discharge
* The 1.0 V rail's own, on its sense tap at 0.985 of half the rail, sinks about 70 uA from the
* 100 nF above about +1.2 % and lets go near +0.75 %.
xdc1 vka vss tap_1v0 vref discharge_1v0 ref_en ib_cmp7 ovcmp
xdis1 vout_1v0 vss discharge_1v0 discharge width=1.8u
.ends witra_core
