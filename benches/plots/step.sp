* witra plot step: the step bench, with the 1.0 V rail and its load written out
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
* step load beside the fixture's own
istep vout_1v0 0 pwl(0 10u 20u 10u 20.1u 500u 140u 500u 140.1u 10u)
.include $ROOT/benches/trim_search.ctl

.control
* FINAL VALUES
* operating points at each load, with the fixture's load carrying the extra 490 uA
alter vload1 dc = 490u
op
let vref_op = v(xdut.vref)
let v1 = v(vout_1v0)
if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2
  echo "ERROR: reference or rail out of range at the full-load operating point, $&vref_op V and $&v1 V"
  quit 1
end
set vfull_op = "$&v1"
alter vload1 dc = 0
op
let vref_op = v(xdut.vref)
let v1 = v(vout_1v0)
if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2
  echo "ERROR: reference or rail out of range at the light-load operating point, $&vref_op V and $&v1 V"
  quit 1
end
set vlight_op = "$&v1"

* STEP AND RELEASE
save all @istep[current]
tran 20n 240u
let vfull = $vfull_op
let vlight = $vlight_op
meas tran vbefore avg v(vout_1v0) from=10u to=20u
meas tran vlowest min v(vout_1v0) from=20u to=140u
meas tran vhighest max v(vout_1v0) from=140u to=240u
meas tran vrise find v(vout_1v0) at=120u
meas tran vfall find v(vout_1v0) at=240u
if vbefore < 0.8 | vbefore > 1.2
  echo "ERROR: 1.0 V rail out of range before the step, $&vbefore V"
  quit 1
end
let dip = 1000 * (vlight - vlowest)
let overshoot = 1000 * (vhighest - vlight)
let settle_rise = 100 * abs(vrise - vfull) / vfull
let settle_fall = 100 * abs(vfall - vlight) / vlight
echo "dip_mv = $&dip"
echo "overshoot_mv = $&overshoot"
echo "settle_rise_pct = $&settle_rise"
echo "settle_fall_pct = $&settle_fall"

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout_1v0) @istep[current]
.endc
.end
