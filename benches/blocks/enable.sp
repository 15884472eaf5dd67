witra core: enabling and re-enabling each rail with the other running, light load, trim code 8

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vin 1
vkasrc vka 0 {vka}

* CONTROL PINS
* The 0.5 V rail wakes at 10 us, drops for 3 us at 100 us, and the 1.0 V rail drops for 3 us at
* 200 us, each with its output still charged when it comes back.
vtrim3 trim3_s 0 {vka}
rtrim3 trim3_s trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
vrefen ref_en_s 0 {vka}
rrefen ref_en_s ref_en 1k
ven1 en_1v0_s 0 pwl(0 {vka} 200u {vka} 200.01u 0 203u 0 203.01u {vka})
ren1 en_1v0_s en_1v0 1k
ven5 en_0v5_s 0 pwl(0 0 10u 0 10.01u {vka} 100u {vka} 100.01u 0 103u 0 103.01u {vka})
ren5 en_0v5_s en_0v5 1k

* MACRO CORE
xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
cready ready 0 5f
cvin_ok vin_ok 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
cov1 over_1v0 0 5f
cov5 over_0v5 0 5f

* LOADS
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
cout5 vout_0v5 0 10n

* CONVERGENCE
.options method=gear reltol=1e-4 rshunt=1e12 vntol=1e-4
.nodeset v(xdut.xref.nbias)=0.49 v(xdut.xref.pbias)=0.86 v(xdut.xref.kick)=1.2 v(xdut.xref.idle)=0
.nodeset v(xdut.xref.vcore)=0.36 v(xdut.xref.amp_out)=0.87 v(xdut.xref.fb)=0.36 v(xdut.xref.vbias)=0.58
.nodeset v(xdut.vref)=0.5 v(vout_1v0)=1

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(xdut.vref) v(vout_1v0) v(vout_0v5)
tran 20n 300u
meas tran vref0 avg v(xdut.vref) from=5u to=10u
meas tran v1_0 avg v(vout_1v0) from=5u to=10u
if vref0 < 0.4 | vref0 > 0.6 | v1_0 < 0.9 | v1_0 > 1.1
  echo "ERROR: reference or 1.0 V rail out of range before the enables"
  quit 1
end

* ENABLE OF THE 0.5 V OTA
* vref and the 1.0 V rail against their values just before the edge, for 30 us
meas tran vref_hi5 max v(xdut.vref) from=10u to=40u
meas tran vref_lo5 min v(xdut.vref) from=10u to=40u
meas tran v1_hi max v(vout_1v0) from=10u to=40u
meas tran v1_lo min v(vout_1v0) from=10u to=40u

* RE-ENABLE OF THE 0.5 V RAIL
* The rail is read against its value before the drop for 30 us after the re-enable, and its
* extremes up to 200 us. The bleed alone pulls it down, so a wake overshoot still decays here.
meas tran v5_pre find v(vout_0v5) at=100u
meas tran v5_hi max v(vout_0v5) from=103u to=133u
meas tran v5_lo min v(vout_0v5) from=103u to=133u
meas tran v5_max max v(vout_0v5) from=103u to=200u
meas tran v5_min min v(vout_0v5) from=103u to=200u

* RE-ENABLE OF THE 1.0 V RAIL
meas tran vref_pre1 find v(xdut.vref) at=200u
meas tran vref_hi1 max v(xdut.vref) from=200u to=233u
meas tran vref_lo1 min v(xdut.vref) from=200u to=233u
meas tran v1_pre find v(vout_1v0) at=200u
meas tran v1r_hi max v(vout_1v0) from=203u to=233u
meas tran v1r_lo min v(vout_1v0) from=203u to=233u
meas tran v1_max max v(vout_1v0) from=203u to=300u
meas tran v1_min min v(vout_1v0) from=203u to=300u
meas tran v5_pre1 find v(vout_0v5) at=200u
meas tran v5o_hi max v(vout_0v5) from=200u to=233u
meas tran v5o_lo min v(vout_0v5) from=200u to=233u

let vref_kick_0v5 = 100 * max(vref_hi5 - vref0, vref0 - vref_lo5) / vref0
let rail_1v0_kick = 100 * max(v1_hi - v1_0, v1_0 - v1_lo) / v1_0
let reenable_0v5 = 100 * max(v5_hi - v5_pre, v5_pre - v5_lo) / v5_pre
let vref_kick_1v0 = 100 * max(vref_hi1 - vref_pre1, vref_pre1 - vref_lo1) / vref_pre1
let rail_0v5_kick = 100 * max(v5o_hi - v5_pre1, v5_pre1 - v5o_lo) / v5_pre1
let reenable_1v0 = 100 * max(v1r_hi - v1_pre, v1_pre - v1r_lo) / v1_pre
echo "vref_kick_0v5_pct = $&vref_kick_0v5"
echo "rail_1v0_kick_pct = $&rail_1v0_kick"
echo "reenable_0v5_pct = $&reenable_0v5"
echo "vref_kick_1v0_pct = $&vref_kick_1v0"
echo "rail_0v5_kick_pct = $&rail_0v5_kick"
echo "reenable_1v0_pct = $&reenable_1v0"
echo "v5_max = $&v5_max"
echo "v5_min = $&v5_min"
echo "v1_max = $&v1_max"
echo "v1_min = $&v1_min"
quit 0
.endc
.end
