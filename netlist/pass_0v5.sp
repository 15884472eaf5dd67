.subckt pass_0v5 vin vss gate vout en_h ib

* PASS DEVICE
* 286 uA at ss, 0 C, vin 1.8 V, gate 0.15 V; leakage at ff far below the bleed
xmpass vout gate vin vin sg13_hv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=13.4u
cgate gate vss 10f

* BLEED
* Permanent 1 Mohm to vss: 0.5 uA at 0.5 V, and holds the rail low against pass leakage when off.
xrbleed vout vss vss rhigh w=0.5u l=308u

* ENABLE
xminvp enb en_h vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn enb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu gate en_h vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LAG NETWORK
* The gate end of rz opens while disabled, so the precharge of cz carries no rz current.
xmtgn gate en_h rza vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtgp gate enb rza vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* rz 2.56 Mohm puts the gate pole 4.8x above the full-load crossover at ss.
xrz rza inner vss rhigh w=0.5u l=790u
* cz is an hv PMOS in accumulation (gate to vin, well at inner), 15000 um2, about 36 pF at 0.55 V.
* Cg is about 90 fF and gm_pass(50 uA)/gm_pass(0.5 uA) about 21. The crossover spreads 1.46x over
* corners, so cz/cg = 400 against 9 x 21 x 1.46 = 276.
xcz inner vin inner inner sg13_hv_pmos w=50u l=50u ng=5 m=6 ad=85p as=85p pd=108u ps=108u
cinner inner vss 15f

* PRECHARGE
* replica at the light-load density (pass/2 at 0.25 uA = pass at 0.5 uA), live only while disabled
xmrep rep rep vin vin sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmsib ib en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspc inner en_h rep vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pass_0v5
