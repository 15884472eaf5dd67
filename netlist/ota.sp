.subckt ota vin vss inp inn out en_h ib ss

* ENABLE
* Only the output is clamped to vin while disabled. The bias, the pair and the folding branch
* keep running on the reference's ib, so enabling moves no internal node and neither kicks
* vref through the pair nor pulls the gate low before the mirror has started. With the
* reference off ib is zero and every branch is off.
xmsout out en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIAS
* ib enters through the PMOS diode; rp drops about 0.2 V at 1 uA to set the PMOS cascode gate
xmpb pb pb vin vin sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=10.72u
* 10 Mohm across the diode carries the off-leakage of the reference's sink in power-down, where
* the diode alone biased the tail and the leg into a 1 nA leak at 3.3 V. It takes 7 % of ib.
xrpb vin pb vss rhigh w=0.5u l=3676u
xrp pb ib vss rhigh w=0.5u l=68u
* NMOS bias leg at ib/4; rn lifts vbnc by about 0.3 V at 1 uA for the folding sinks' headroom
xmpl vbnc pb vin vin sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrn vbnc vbn vss rhigh w=0.5u l=432u
* the sinks' length, at 1/7.5 of their current, so that each cascode gets 0.37 ib
xmnb vbn vbn vss vss sg13_hv_nmos w=1.5u l=15u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* REFERENCE FILTER
* 2 Mohm and 2 pF (4 us) between vref and this OTA's pair. The enable edges of either rail
* couple into the pair's gate, and the capacitor takes that charge instead of the reference,
* whose only pull-down is its 5 Mohm string.
xrf inn innf vss rhigh w=0.5u l=735u
xcf innf vss cap_cmim w=36.5u l=36.5u

* INPUT PAIR
* tail 3 ib; pair in separate wells tied to the tail
* 80 um2 each (0.5 mV Vth sigma) at W/L 5. Four 5 um fingers per side for a 2-D common centroid.
xmpt tail pb vin vin sg13_hv_pmos w=24u l=2u ng=6 ad=4.56p as=5.92p pd=25.5u ps=27.4u
xmp1 f1 inp tail tail sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmp2 f2 innf tail tail sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u

* SOFT START
* xmp_ss shares the reference side of the pair, so the loop follows the lower of ss and vref.
* At an eighth of xmp2 it leaves under 0.1 % of vref once ss is 150 mV above vref. Its offset
* against xmp1 (about 150 mV at the feedback node) lets a discharged rail rise on the current
* limit, with C_z held, until the loop takes it over near 90 %, which leaves C_z less to move
* at the top than a ramp under the loop from the start (doc/notes/loop-soft-start.md).
xmp_ss f2 ss tail tail sg13_hv_pmos w=2.5u l=4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* ib/16 into the rail's C_ss sets the ramp. The bias and the 1.0 V current limit are both set
* by rhigh, so the ramp follows the limit over the resistor corners.
xmpss ss pb vin vin sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* FOLDING SINKS AND CASCODES
* sinks carry 1.87 ib, cascodes 0.37 ib at balance
* The sinks dominated the offset at W/L 2.7 and 11 um2. At W/L 0.67 and 150 um2 they sit in
* strong inversion (gm about 0.8 of the pair's, 0.57 mV Vth sigma) with f1 under 0.55 V at ss.
xmn1 f1 vbn vss vss sg13_hv_nmos w=10u l=15u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmn2 f2 vbn vss vss sg13_hv_nmos w=10u l=15u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmn3 x vbnc f1 vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn4 out vbnc f2 vss sg13_hv_nmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS MIRROR
* 16u/8u, at the old 4u/2u density, cuts its share of the offset from 0.6 mV to 0.3 mV
xmp5 p5 x vin vin sg13_hv_pmos w=16u l=8u ng=2 ad=3.04p as=5.44p pd=17.52u ps=34.72u
xmp6 p6 x vin vin sg13_hv_pmos w=16u l=8u ng=2 ad=3.04p as=5.44p pd=17.52u ps=34.72u
xmp7 x ib p5 vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp8 out ib p6 vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends ota
