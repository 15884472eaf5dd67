* SUPPLIES
* The input rail comes through 1 ohm of source resistance.
vsup vsup 0 {vdd}
rsup vsup vin 1
vkasrc vka 0 {vka}

* CONTROL PINS
* vka logic through 1 kohm, as the sequencer's standard-cell drivers would give
.param trim0=0 trim1=0 trim2=0 trim3=1
.param ref_on=1 en1_on=1 en5_on=1
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
* The enables carry a flat waveform that a transient deck can replace with alter.
vrefen ref_en_s 0 dc {ref_on*vka} pwl(0 {ref_on*vka} 1 {ref_on*vka})
ven1 en_1v0_s 0 dc {en1_on*vka} pwl(0 {en1_on*vka} 1 {en1_on*vka})
ven5 en_0v5_s 0 dc {en5_on*vka} pwl(0 {en5_on*vka} 1 {en5_on*vka})
rrefen ref_en_s ref_en 1k
ren1 en_1v0_s en_1v0 1k
ren5 en_0v5_s en_0v5 1k

* LOADS
* 100 nF with 50 mohm ESR on the 1.0 V rail, 10 nF on the 0.5 V rail. Each load current fades
* out below 50 mV, as a real load does, and is set by alter on vload1 and vload5 (1 V per A).
* An ideal sink pulled the 0.5 V rail below ground during gmin stepping, where the soft start's
* hold, as it was then, tied ss to the rail, and ac_0v5's full-load operating point at ss failed.
.param iload1=0 iload5=0
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
vload1 load1 0 {iload1}
bout1 vout_1v0 0 i = v(load1) * (1 - exp(-max(v(vout_1v0), 0) / 0.05))
cout5 vout_0v5 0 10n
vload5 load5 0 {iload5}
bout5 vout_0v5 0 i = v(load5) * (1 - exp(-max(v(vout_0v5), 0) / 0.05))

* CONVERGENCE
* 1 Tohm from every node to ground and a 100 uV voltage tolerance. Without them gmin and source
* stepping both failed on some operating points (0 C, vka 1.14 V at ff, one mismatch sample),
* where the nA-level nodes of the reference and the lag networks leave the matrix near
* singular. The tolerance matches reltol on a 1 V rail, and the shunt moved vout_1v0 by
* 0.2 mV on the case that failed first.
.options rshunt=1e12 vntol=1e-4

* STARTING POINT
* The reference's zero-current state is also a DC solution while en is high, because its
* start-up injector is released by a node that only a transient pulls low. Every deck that
* takes an operating point therefore starts Newton near the running core and the regulated
* rails, and voids its run if it still lands in the dead state.
.nodeset v(xdut.xref.nbias)=0.49 v(xdut.xref.pbias)=0.86 v(xdut.xref.kick)=1.2 v(xdut.xref.idle)=0
.nodeset v(xdut.xref.vcore)=0.36 v(xdut.xref.amp_out)=0.87 v(xdut.xref.fb)=0.36 v(xdut.xref.vbias)=0.58
.nodeset v(xdut.vref)=0.5
.nodeset v(vout_1v0)=1 v(vout_0v5)=0.5
* Every other node of the core starts from one operating point at tt, generated into
* benches/op_guess.inc: from it an operating point takes about 15 Newton iterations instead of
* about 2000 of gmin stepping, at the corners where it is near enough.
.include op_guess.inc
