.subckt softstart vin vss en_h ss fb side=60

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SWITCH
* The OTA's ib/16 into ss runs while the rail is disabled too, so C_ss is cut from ss then and
* only its hold reaches it. An NMOS, because ss starts near ground.
xmsw ss en_h cap vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TIE
* While disabled, ss and the ramp current go to vss, not to the feedback node: the charge on ss
* at disable would kick that node, and with it vref through the comparators. At enable ss takes
* the level of C_ss, so a discharged rail starts with no step at the OTA.
xmtie ss enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CLAMP
* Sinks ib/16 to vss once ss is a PMOS Vsg (about 0.9 V, with the body on vin) above the
* feedback node, which leaves xmp_ss off with the loop on vref and bounds what C_ss holds above
* that node at disable. The gate draws nothing from the feedback node. The body is on vin: with
* it on ss, the kick bench's operating point at ss found no solution. At 2/1 um in place of
* 0.5/2 um the 0.5 V loop-gain bench at ff lost its operating point.
xmclamp vss fb ss vin sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* HOLD
* While the rail is disabled C_ss follows its own feedback node, so a rail that is still
* charged restarts its ramp from where it sits. 10 Mohm (87 us with 8.7 pF) against the
* 1.0 V rail's 250 kohm feedback node: the 0.9 V that C_ss holds above it at disable lifts it by
* about 20 mV, where a plain switch took it up by 0.8 V and vref by 9 % through the comparators.
xmhold cap enb hr vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrhold hr fb vss rhigh w=0.5u l=3676u

* RAMP CAPACITOR
xcss cap vss cap_cmim w={side * 1u} l={side * 1u}

* wiring estimates
css_wire cap vss 5f
cenb enb vss 2f
.ends softstart
