* witra dc: both rails after trim at no load and full load
* cshunt: 1 fF from every node to ground, under every wire estimate, for ngspice's timestep
* control and its transient fallback for an operating point (doc/notes/bench-convergence.md)
.options method=gear reltol=1e-4 cshunt=1e-15 klu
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
* a ramped fallback ngspice runs the next op with every source at its ramp's start. The 1 us
* step and KLU cut the bench's time by a third (doc/notes/bench-convergence.md).
optran 1 1 1 1u 1m 0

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
* Both full loads are set at once, with no reset. A sweep up from no load lost one mismatch
* sample (tt, 0 C, 1.8 V, sample 9): its third point failed gmin and source stepping, and the
* sweep ended with zeros after the transient fallback. A reset before this point made about a
* third of the runs need the fallback on the thick-oxide reference.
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
