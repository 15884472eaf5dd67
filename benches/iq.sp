* witra iq: quiescent current of the analog core, settled from its operating point, no load
* The core as the dc bench builds it, with every enable high, the trim code from the command's
* trim search, no load, at the run's own supply and temperature. A transient wake at no load
* still recovers from its overshoot 0.5 ms after enable at tt and 2.0 V (the rails drift by
* 1.1 mV in 520 to 559 us, doc/notes/iq-operating-point.md), so the run starts at the operating
* point instead and reads the currents from a transient that must stay settled there, which
* also resolves any latch that the operating point left between its states. The logic's part
* comes from benches/iq_logic.sp.
.options method=gear reltol=1e-4
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/benches/fixture.inc
xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
cready ready 0 5f
cvin_ok vin_ok 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
cov1 over_1v0 0 5f
cov5 over_0v5 0 5f

.control
optran 1 1 1 0 0 0
set num_threads=1
alterparam trim0 = $TRIM0
alterparam trim1 = $TRIM1
alterparam trim2 = $TRIM2
alterparam trim3 = $TRIM3
reset
op
let vref_op = v(xdut.vref)
let iref_op = -i(vkasrc)
if vref_op < 0.35 | vref_op > 0.65 | iref_op < 1e-7
  echo "ERROR: reference dead at the operating point, vref $&vref_op V"
  quit 1
end
let v1 = v(vout_1v0)
let v5 = v(vout_0v5)
if v1 < 0.9 | v1 > 1.1 | v5 < 0.45 | v5 > 0.55
  echo "ERROR: a rail is out of range at the operating point, $&v1 V and $&v5 V"
  quit 1
end
let pg_low = min(v(pg_1v0), v(pg_0v5))
if pg_low < $VKAHALF
  echo "ERROR: a power-good comparator is low at the operating point"
  quit 1
end

* SETTLED TRANSIENT
save v(vout_1v0) v(vout_0v5) v(pg_1v0) v(pg_0v5) v(ready) v(vin_ok) i(vsup) i(vkasrc)
tran 1u 200u
meas tran v1_start find v(vout_1v0) at=100u
meas tran v5_start find v(vout_0v5) at=100u
meas tran v1_end find v(vout_1v0) at=200u
meas tran v5_end find v(vout_0v5) at=200u
let drift = max(abs(v1_end - v1_start), abs(v5_end - v5_start))
if drift > 0.5m
  echo "ERROR: a rail drifts by $&drift V after the operating point"
  quit 1
end
meas tran pg1_low min v(pg_1v0) from=100u to=200u
meas tran pg5_low min v(pg_0v5) from=100u to=200u
meas tran ready_low min v(ready) from=100u to=200u
meas tran vin_ok_low min v(vin_ok) from=100u to=200u
let flag_low = min(min(pg1_low, pg5_low), min(ready_low, vin_ok_low))
if flag_low < $VKAHALF
  echo "ERROR: a power-good, ready or vin_ok flag fell in the settled transient"
  quit 1
end
let iin = -i(vsup)
let ika = -i(vkasrc)
meas tran i_vin avg iin from=100u to=200u
meas tran i_vka_analog avg ika from=100u to=200u
echo "raw_v1 = $&v1_end"
echo "raw_v5 = $&v5_end"
echo "raw_i_vin = $&i_vin"
echo "raw_i_vka_analog = $&i_vka_analog"
.endc
.end
