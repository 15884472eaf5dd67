.subckt witra_core vin vka vss vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready pg_1v0 pg_0v5

* REFERENCE
* The 4 uA bleed sink lands on vout_1v0, so the rail's lightest load is 5 uA with the divider.
xref vka vss ref_en trim0 trim1 trim2 trim3 vref vtap ready ib_ota1 ib_ota2 ib_pass1 ib_pass2 vout_1v0 ib_cmp1 ib_cmp2 ref

* ENABLES TO THE INPUT RAIL
xls1 vka vin vss en_1v0 en_h1 en_h1b lvlshift
xls5 vka vin vss en_0v5 en_h5 en_h5b lvlshift

* RAILS
xldo1 vin vss vref vout_1v0 vfb en_h1 ib_ota1 ib_pass1 ldo_1v0
xldo5 vin vss vref vout_0v5 en_h5 ib_ota2 ib_pass2 ldo_0v5

* POWER GOOD
* Both comparators are enabled with the reference and trip against the 95 % tap.
xpg1 vka vss vfb vtap pg_1v0 ref_en ib_cmp1 pgcmp
xpg5 vka vss vout_0v5 vtap pg_0v5 ref_en ib_cmp2 pgcmp
.ends witra_core
