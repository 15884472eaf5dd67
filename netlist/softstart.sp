.subckt softstart vin vss en_h ss fb side=60

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* HOLD
* While the rail is disabled ss follows its own feedback node, so a rail that is still charged
* restarts its ramp from where it sits.
xmhold ss enb fb vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RAMP CAPACITOR
xcss ss vss cap_cmim w={side * 1u} l={side * 1u}

* wiring estimates
css_wire ss vss 5f
cenb enb vss 2f
.ends softstart
