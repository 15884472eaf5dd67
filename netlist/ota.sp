.subckt ota vin vss inp inn out en_h ib

* ENABLE
* enb drives the NMOS bias clamps; the inverter draws no static current
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* off: pb to vin stops every PMOS, out to vin keeps the pass device off
xmspb pb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsout out en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsbn vbn enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsbnc vbnc enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BIAS
* ib enters through the PMOS diode; rp drops about 0.2 V at 1 uA to set the PMOS cascode gate
xmpb pb pb vin vin sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=10.72u
xrp pb ib vss rhigh w=0.5u l=68u
cbp ib vss 3f
* NMOS bias leg at ib/2; rn lifts vbnc for the folding sinks' headroom
xmpl vbnc pb vin vin sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrn vbnc vbn vss rhigh w=0.5u l=216u
xmnb vbn vbn vss vss sg13_hv_nmos w=1.35u l=2u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u
cbn vbn vss 3f

* INPUT PAIR
* tail 3 ib; pair in separate wells tied to the tail, 20 um2 each for offset
xmpt tail pb vin vin sg13_hv_pmos w=24u l=2u ng=6 ad=4.56p as=5.92p pd=25.5u ps=27.4u
xmp1 f1 inp tail tail sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=13.4u
xmp2 f2 inn tail tail sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=13.4u
ctail tail vss 3f

* FOLDING SINKS AND CASCODES
* sinks carry 2 ib, cascodes 0.5 ib at balance
xmn1 f1 vbn vss vss sg13_hv_nmos w=5.4u l=2u ng=1 ad=1.84p as=1.84p pd=11.5u ps=11.5u
xmn2 f2 vbn vss vss sg13_hv_nmos w=5.4u l=2u ng=1 ad=1.84p as=1.84p pd=11.5u ps=11.5u
xmn3 x vbnc f1 vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn4 out vbnc f2 vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cf1 f1 vss 3f
cf2 f2 vss 3f

* PMOS MIRROR
xmp5 p5 x vin vin sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp6 p6 x vin vin sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp7 x ib p5 vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp8 out ib p6 vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cx x vss 3f
cout out vss 3f

.ends ota
