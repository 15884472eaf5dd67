* witra kick: vref and the other rail while one rail is enabled and disabled, after trim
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
.csparam vk={vka}
.include $ROOT/benches/trim_search.ctl

.control
* operating-point values outlive the transient in the constants plot
setplot const
let vref_op = 0
let other_op = 0
let ref_swing = vector(2)
let rail_swing = vector(2)

* Each case enables one rail at 20 us and disables it at 120 us while the other rail runs at
* light load. vref and the running rail are held to their own operating point.
foreach case 1 2
  if $case = 1
    alter ven1 dc = $&vk
    alter ven5 dc = 0
    alter @ven1[pwl] = [ 0 $&vk 1 $&vk ]
    alter @ven5[pwl] = [ 0 0 20u 0 20.01u $&vk 120u $&vk 120.01u 0 ]
  else
    alter ven1 dc = 0
    alter ven5 dc = $&vk
    alter @ven1[pwl] = [ 0 0 20u 0 20.01u $&vk 120u $&vk 120.01u 0 ]
    alter @ven5[pwl] = [ 0 $&vk 1 $&vk ]
  end
  op
  let vref_op = v(xdut.vref)
  if $case = 1
    let other_op = v(vout_1v0)
  else
    let other_op = v(vout_0v5)
  end
  if vref_op < 0.35 | vref_op > 0.65 | other_op < 0.4 | other_op > 1.2
    echo "ERROR: reference or running rail out of range at the operating point, $&vref_op V and $&other_op V"
    quit 1
  end

  tran 20n 170u
  meas tran vref_high max v(xdut.vref) from=0 to=170u
  meas tran vref_low min v(xdut.vref) from=0 to=170u
  if $case = 1
    meas tran other_high max v(vout_1v0) from=0 to=170u
    meas tran other_low min v(vout_1v0) from=0 to=170u
  else
    meas tran other_high max v(vout_0v5) from=0 to=170u
    meas tran other_low min v(vout_0v5) from=0 to=170u
  end
  let ref_swing[0] = vref_high - vref_op
  let ref_swing[1] = vref_op - vref_low
  let rail_swing[0] = other_high - other_op
  let rail_swing[1] = other_op - other_low
  let vref_kick = 100 * maximum(ref_swing) / vref_op
  let rail_kick = 100 * maximum(rail_swing) / other_op
  echo "vref_kick_pct = $&vref_kick"
  echo "rail_kick_pct = $&rail_kick"
end
.endc
.end
