.subckt pass_1v0 vin vss gate vout en_h ib tap

* PASS DEVICE
* 4.1 mA at ss, 0 C, vin 1.8 V, gate 0.15 V; 1 nA at ff, 70 C, 3.3 V, gate at vin - 30 mV
xmpass vout gate vin vin sg13_hv_pmos w=150u l=0.5u ng=30 ad=28.5p as=31.1p pd=168u ps=181u
cgate gate vss 20f

* DISCHARGE SENSE
* 5 Mohm (0.2 uA at 1.0 V) with its tap at 0.985 of half the rail, so the discharge comparator
* against vref trips near +1.2 % of the target. The 2 um width keeps the ratio's mismatch small
* against the OTA's offset.
xrsense_top vout tap vss rhigh w=2u l=3731u
xrsense tap vss vss rhigh w=2u l=3621u

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu gate en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LAG NETWORK
* The gate end of rz opens while disabled, so the precharge of cz carries no rz current.
xmtgn gate en_h rza vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtgp gate enb rza vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* R_0 3.4 Mohm sets the light-load mid-band gain, about 2.5x the old R_z.
xrz rza inner vss rhigh w=0.5u l=1250u
* cz opens while the current limit acts, so it keeps its precharge through the inrush ramp
* instead of following the gate down to the OTA's low swing.
xmholdp inner limiting cz vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmholdn inner limiting_b cz vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cz is an hv PMOS in accumulation (gate to vin, well at cz), 12500 um2, about 30 pF at 0.55 V.
* The lag zero sits 3x under the light-load crossover at ff.
xcz cz vin cz cz sg13_hv_pmos w=50u l=50u ng=5 m=5 ad=85p as=85p pd=108u ps=108u
ccz cz vss 15f
cinner inner vss 5f

* LOAD SHUNT
* Two PMOS back to back across R_0, biased by a replica at their common source. Near zero
* voltage each conducts 8 I_c / U_T, and a large swing saturates it at 8 I_c, so C_z slews at
* a bounded rate and the OTA never carries more than that. I_c is 1/48000 of the pass current
* (10 nA at 500 uA), which brings R_z to about 0.6 Mohm at full load.
xmsh1 rza shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=10u l=4u ng=2 ad=1.9p as=1.9p pd=12u ps=12u
xmsh2 inner shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=10u l=4u ng=2 ad=1.9p as=1.9p pd=12u ps=12u
xmrep_sh shunt_gate shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=1.25u l=4u ng=1 ad=0.42p as=0.42p pd=3.18u ps=3.18u
cshunt shunt_gate vss 5f

* LOAD SENSE
* sense at 1/300 of the pass, mirrored down 160x into the replica and into the injection leg
xmsns sense_mirror gate vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsnd sense_mirror sense_mirror vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.4p as=4.1p pd=22u ps=26u
xmsno shunt_gate sense_mirror vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
csense_mirror sense_mirror vss 5f

* INJECTION
* The replica draws I_c from the gate, and its load dependence is a negative conductance there.
* 1.2 I_c is fed back into the gate, so the net is a small positive conductance and the DC
* offset stays under 0.1 % of the rail.
xmsni inject sense_mirror vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpid inject inject vin vin sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpio gate inject vin vin sg13_hv_pmos w=1.2u l=2u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u

* PRECHARGE
* replica at pass/150 and 0.5 uA, the gate voltage of a 75 uA load, live only while disabled. The
* light-load wake then starts 0.7 % high and the full-load wake 1.5 % low.
xmrep rep rep vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsib ib en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspc cz en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CURRENT LIMIT
* sense at 1/300 of the pass; ilim is about 300 x Vth(mnlim) / rs, 3.0 to 3.5 mA from ss to ff
xmsense sense gate vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrs sense vss vss rhigh w=0.5u l=14u
xmnlim lim sense vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmplx lim lim vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpull gate lim vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
clim lim vss 3f

* LIMIT DETECT
* A copy of the limit's pull-up current against the pass bias sink, which is idle while enabled.
* limiting rises only while the limit pulls the gate up.
xmlimc limiting lim vin vin sg13_hv_pmos w=16u l=1u ng=4 ad=2.72p as=3.74p pd=19.4u ps=23.4u
xmlimsw limiting en_h ib vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlimoff limiting enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlimip limiting_b limiting vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlimin limiting_b limiting vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 10 Mohm holds limiting low at DC, where the starved sink alone left the operating point of
* the whole macro failing at ss. It draws current only while the limit acts.
xrlim limiting vss vss rhigh w=0.5u l=3676u
climiting limiting vss 3f

.ends pass_1v0
