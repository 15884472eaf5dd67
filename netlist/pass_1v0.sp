.subckt pass_1v0 vin vss gate vout en_h ib

* PASS DEVICE
* 4.1 mA at ss, 0 C, vin 1.8 V, gate 0.15 V; 1 nA at ff, 70 C, 3.3 V, gate at vin - 30 mV
xmpass vout gate vin vin sg13_hv_pmos w=150u l=0.5u ng=30 ad=28.5p as=31.1p pd=168u ps=181u
cgate gate vss 20f

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu gate en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LAG NETWORK
* The gate end of rz opens while disabled, so the precharge of cz carries no rz current.
xmtgn gate en_h rza vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtgp gate enb rza vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* rz 1.36 Mohm puts the gate pole 4.3x above the full-load crossover at ss.
xrz rza inner vss rhigh w=0.5u l=420u
* cz is an hv PMOS in accumulation (gate to vin, well at inner), 60000 um2, about 144 pF at 0.55 V.
* Cg is about 0.34 pF and gm_pass(500 uA)/gm_pass(5 uA) about 24. The crossover spreads 1.5x over
* corners with the OTA bias following rhigh, so cz/cg = 420 against 9 x 24 x 1.5 = 324.
xcz inner vin inner inner sg13_hv_pmos w=50u l=50u ng=5 m=24 ad=85p as=85p pd=108u ps=108u
cinner inner vss 30f

* PRECHARGE
* replica at the light-load density (pass/10 at 0.5 uA = pass at 5 uA), live only while disabled
xmrep rep rep vin vin sg13_hv_pmos w=15u l=0.5u ng=3 ad=2.85p as=3.77p pd=16.8u ps=19.8u
xmsib ib en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspc inner en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CURRENT LIMIT
* sense at 1/300 of the pass; ilim is about 300 x Vth(mnlim) / rs, 3.0 to 3.5 mA from ss to ff
xmsense sense gate vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrs sense vss vss rhigh w=0.5u l=14u
xmnlim lim sense vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmplx lim lim vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpull gate lim vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
clim lim vss 3f

.ends pass_1v0
