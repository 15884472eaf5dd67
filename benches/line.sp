* witra line: 1.0 V rail over the input range after trim
.options method=gear reltol=1e-4 klu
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
.include $ROOT/benches/trim_search.ctl

.control
* A fallback of the operating point steps the supplies on instead of ramping them, because after
* a ramped fallback ngspice runs the sweep that follows with every source at its ramp's start.
* The 1 us step and KLU keep such a fallback short (doc/notes/bench-convergence.md).
optran 1 1 1 1u 1m 0
foreach load 0 500u
  alter vload1 dc = $load
  op
  let vref_op = v(xdut.vref)
  let v1 = v(vout_1v0)
  if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2
    echo "ERROR: reference or rail out of range at the operating point, $&vref_op V and $&v1 V"
    quit 1
  end

  * INPUT SWEEP
  dc vsup 1.8 3.3 0.05
  let vmin = minimum(v(vout_1v0))
  let vmax = maximum(v(vout_1v0))
  if vmin < 0.8 | vmax > 1.2
    echo "ERROR: 1.0 V rail left its range during the sweep, $&vmin to $&vmax V"
    quit 1
  end
  let reg = 1000 * (vmax - vmin) / 1.5
  echo "reg_mv_per_v = $&reg"
end
.endc
.end
