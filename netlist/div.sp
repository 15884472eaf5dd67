.subckt div top mid vss

* UNIT RESISTORS
* four 250 kohm units, two dummies outside
xr1 top t1 vss rhigh w=0.5u l=77u
xr2 t1 mid vss rhigh w=0.5u l=77u
xr3 mid b1 vss rhigh w=0.5u l=77u
xr4 b1 vss vss rhigh w=0.5u l=77u
xrd1 vss vss vss rhigh w=0.5u l=77u
xrd2 vss vss vss rhigh w=0.5u l=77u

* FEED-FORWARD
* cancels the pole of the top half against the OTA input and wiring at mid
xcff top mid cap_cmim w=12u l=12u
cmid mid vss 10f

.ends div
