* witra dc: both rails after trim at no load and full load
* cshunt: 1 fF from every node to ground, under every wire estimate, for ngspice's timestep
* control and its transient fallback for an operating point (doc/notes/bench-convergence.md)
.options method=gear reltol=1e-4 cshunt=1e-15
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
* NO LOAD
op
let vref_op = v(xdut.vref)
let iref_op = -i(vkasrc)
if vref_op < 0.35 | vref_op > 0.65 | iref_op < 1e-7
  echo "ERROR: reference dead at the operating point, vref $&vref_op V"
  quit 1
end
let v1 = v(vout_1v0)
let v5 = v(vout_0v5)
if v1 < 0.8 | v1 > 1.2 | v5 < 0.4 | v5 > 0.6
  echo "ERROR: a rail is out of range at the operating point, $&v1 V and $&v5 V"
  quit 1
end
echo "vout_1v0 = $&v1"
echo "vout_0v5 = $&v5"

* FULL LOAD
* A fresh operating point from the deck's nodesets, as the trim search takes it. A sweep up
* from no load lost one mismatch sample (tt, 0 C, 1.8 V, sample 9): its third point failed
* gmin and source stepping, and the sweep ended with zeros after the transient fallback.
* The reset matters after such a fallback too, because the next op would otherwise run with
* every source held at the start of its ramp and return 0 V everywhere.
reset
alter vload1 dc = 500u
alter vload5 dc = 50u
op
let vref_op = v(xdut.vref)
let v1 = v(vout_1v0)
let v5 = v(vout_0v5)
if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2 | v5 < 0.4 | v5 > 0.6
  echo "ERROR: reference or rail out of range at full load, $&vref_op V, $&v1 V, $&v5 V"
  quit 1
end
echo "vout_1v0 = $&v1"
echo "vout_0v5 = $&v5"

* MIDDLE CODE, at no load
alter vload1 dc = 0
alter vload5 dc = 0
alterparam trim3 = 1
alterparam trim2 = 0
alterparam trim1 = 0
alterparam trim0 = 0
reset
op
let v1 = v(vout_1v0)
if v1 < 0.8 | v1 > 1.2
  echo "ERROR: 1.0 V rail out of range at the middle code, $&v1 V"
  quit 1
end
echo "vout_untrimmed = $&v1"
.endc
.end
