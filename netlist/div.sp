.subckt div top mid vss

* UNIT RESISTORS
* four 250 kohm units, two dummies outside
* 2 um wide, because the ratio error goes straight onto the 0.5 V rail once the trim has nulled
* the 1.0 V rail. At 0.5 um the midpoint sigma was 0.2 % of vout, at 2 um it is 0.05 %.
xr1 top t1 vss rhigh w=2u l=328u
xr2 t1 mid vss rhigh w=2u l=328u
xr3 mid b1 vss rhigh w=2u l=328u
xr4 b1 vss vss rhigh w=2u l=328u
xrd1 vss vss vss rhigh w=2u l=328u
xrd2 vss vss vss rhigh w=2u l=328u

* FEED-FORWARD
* cancels the pole of the top half against the OTA input and wiring at mid
xcff top mid cap_cmim w=12u l=12u

.ends div
