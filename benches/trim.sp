* witra trim: the search alone, for command benches that pass the code on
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
.end
