.subckt pass_0v5 vin vss gate vout en_h ib tap

* PASS DEVICE
* 286 uA at ss, 0 C, vin 1.8 V, gate 0.15 V; leakage at ff far below the bleed
xmpass vout gate vin vin sg13_hv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=13.4u
cgate gate vss 10f

* BLEED
* Permanent 1 Mohm to vss: 0.5 uA at 0.5 V, and holds the rail low against pass leakage when off.
* The tap at 98.5 % of the rail feeds the discharge comparator, which trips near +1.2 % of vref.
xrbleed_top vout tap vss rhigh w=0.5u l=4.62u
xrbleed tap vss vss rhigh w=0.5u l=303.38u

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu gate en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LAG NETWORK
* The gate end of rz opens while disabled, so the precharge of cz carries no rz current.
xmtgn gate en_h rza vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtgp gate enb rza vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* R_0 6.8 Mohm sets the light-load mid-band gain, about 2.7x the old R_z. There is no hold here,
* because in the inrush ramp cz pulls the gate back up through R_0 and limits the overshoot.
xrz rza inner vss rhigh w=0.5u l=2500u
* cz is an hv PMOS in accumulation (gate to vin, well at inner), 5000 um2, about 12 pF at 0.55 V.
* The lag zero sits 6x under the light-load crossover. C_z stays small because a load step moves
* the charge of C_z through the OTA, and at 36 pF the 0 to 50 uA step was still 1.2 % low after 100 us.
xcz inner vin inner inner sg13_hv_pmos w=50u l=50u ng=5 m=2 ad=85p as=85p pd=108u ps=108u
cinner inner vss 15f

* LOAD SHUNT
* Back-to-back PMOS across R_0 with a replica at their common source, as on the 1.0 V rail.
* Each conducts 1.5 I_c / U_T near zero voltage and saturates at 1.5 I_c. I_c is 1/3200 of the
* pass current (16 nA at 50 uA), which brings R_z to about 1.5 Mohm at full load.
xmsh1 rza shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsh2 inner shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmrep_sh shunt_gate shunt_gate shunt_mid shunt_mid sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cshunt shunt_gate vss 5f

* LOAD SENSE
* sense at 1/20 of the pass, mirrored down 160x into the replica and into the injection leg
xmsns sense_mirror gate vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsnd sense_mirror sense_mirror vss vss sg13_hv_nmos w=20u l=2u ng=4 ad=3.4p as=4.1p pd=22u ps=26u
xmsno shunt_gate sense_mirror vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
csense_mirror sense_mirror vss 5f

* INJECTION
* 1.2 I_c back into the gate, which cancels the replica's draw and its negative conductance
xmsni inject sense_mirror vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpid inject inject vin vin sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpio gate inject vin vin sg13_hv_pmos w=1.2u l=2u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u

* PRECHARGE
* replica at the light-load density (pass/2 at 0.25 uA = pass at 0.5 uA), live only while disabled
xmrep rep rep vin vin sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmsib ib en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspc inner en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pass_0v5
