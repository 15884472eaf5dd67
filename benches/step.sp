* witra step: 1.0 V rail, 10 to 500 uA load step with 100 ns edges, after trim
.options method=gear reltol=1e-4
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/benches/fixture.inc
xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready pg_1v0 pg_0v5 witra_core
cready ready 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
* step load beside the fixture's own
istep vout_1v0 0 pwl(0 10u 50u 10u 50.1u 500u 200u 500u 200.1u 10u)
.include $ROOT/benches/trim_search.ctl

.control
op
let vref_op = v(xdut.vref)
let v1 = v(vout_1v0)
if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2
  echo "ERROR: reference or rail out of range at the operating point, $&vref_op V and $&v1 V"
  quit 1
end

tran 20n 350u
meas tran vbefore avg v(vout_1v0) from=40u to=50u
meas tran vlowest min v(vout_1v0) from=50u to=200u
meas tran vhighest max v(vout_1v0) from=200u to=350u
if vbefore < 0.8 | vbefore > 1.2
  echo "ERROR: 1.0 V rail out of range before the step, $&vbefore V"
  quit 1
end
let dip = 1000 * (vbefore - vlowest)
let overshoot = 1000 * (vhighest - vbefore)
echo "dip_mv = $&dip"
echo "overshoot_mv = $&overshoot"
.endc
.end
