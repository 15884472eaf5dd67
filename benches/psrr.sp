* witra psrr: 1.0 V rail, small signal on the input rail, after trim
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
.include $ROOT/benches/trim_search.ctl

.control
alter vsup ac = 1
foreach load 0 500u
  alter vload1 dc = $load
  op
  let vref_op = v(xdut.vref)
  let v1 = v(vout_1v0)
  if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2
    echo "ERROR: reference or rail out of range at the operating point, $&vref_op V and $&v1 V"
    quit 1
  end
  ac dec 20 1k 1meg
  let rejection = -db(v(vout_1v0))
  meas ac psrr_at find rejection at=100k
  echo "psrr_db = $&psrr_at"
end
.endc
.end
