* witra on_events: load and input-rail events of ON on both rails, after trim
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
.csparam half={vka / 2} vdd_run={vdd}

* LOAD EVENTS
* After vin's own step, the 0.5 V rail steps 0 to 50 uA and back, then the 1.0 V rail 10 to
* 500 uA and back and 0 to 500 uA and back. The fixture's own loads stay at zero, and every
* edge takes 100 ns.
istep5 vout_0v5 0 pwl(0 0 120u 0 120.1u 50u 160u 50u 160.1u 0)
istep1 vout_1v0 0 pwl(0 10u 200u 10u 200.1u 500u 260u 500u 260.1u 10u 320u 10u 320.1u 0
+ 330u 0 330.1u 500u 390u 500u 390.1u 0)
.include $ROOT/benches/trim_search.ctl

.control
* INPUT RAIL
* vin steps from 1.8 to 3.3 V and back, each in 1 us, and the load events then run at 1.8 V,
* where the pass devices have least headroom, whatever the corner's own vin. The run starts at
* the corner's vin and ramps to 1.8 V in 20 us before the first event at 40 us, because an
* operating point taken at 1.8 V from the nodesets fell into the reference's dead state in one
* tt mismatch sample.
alter @vsup[pwl] = [ 0 $&vdd_run 20u 1.8 40u 1.8 41u 3.3 80u 3.3 81u 1.8 ]
op
let vref_op = v(xdut.vref)
let v1_op = v(vout_1v0)
let v5_op = v(vout_0v5)
if vref_op < 0.35 | vref_op > 0.65 | v1_op < 0.8 | v1_op > 1.2 | v5_op < 0.4 | v5_op > 0.6
  echo "ERROR: reference or rail out of range at the operating point, $&vref_op V, $&v1_op V, $&v5_op V"
  quit 1
end

save v(vout_1v0) v(vout_0v5) v(pg_1v0) v(pg_0v5) v(over_1v0) v(over_0v5) v(xdut.above_1v0) v(xdut.above_0v5)
* At reltol 1e-3 an ss mismatch sample stopped on a timestep at vin after the vin step, and the
* nA comparators moved a flag's length by up to 2 us against 1e-4.
tran 250n 470u
let t_end = time[length(time) - 1]
if t_end < 469u
  echo "ERROR: the transient stopped at $&t_end s"
  quit 1
end

* BEFORE THE FIRST EVENT
* Both windows must be good on the settled rails, or the run says nothing about the events.
let v1_before = -1
let v5_before = -1
let pg1_before = -1
let pg5_before = -1
meas tran v1_before find v(vout_1v0) at=39u
meas tran v5_before find v(vout_0v5) at=39u
meas tran pg1_before min v(pg_1v0) from=35u to=40u
meas tran pg5_before min v(pg_0v5) from=35u to=40u
if v1_before < 0.8 | v5_before < 0.4 | pg1_before < $&half | pg5_before < $&half
  echo "ERROR: a rail is not inside its window before the first event, $&v1_before V and $&v5_before V"
  quit 1
end

* UNDER THE WINDOW
* Either rail with its pg low and its over flag low, from the first event on. pg rises a pgwin
* delay after an over flag clears, so pgcmp's own output is required low as well, to avoid
* counting those nanoseconds. ngspice reads < and > in a let as redirections, hence lt.
let under_1v0 = (v(pg_1v0) lt $&half) and (v(over_1v0) lt $&half) and (v(xdut.above_1v0) lt $&half)
let under_0v5 = (v(pg_0v5) lt $&half) and (v(over_0v5) lt $&half) and (v(xdut.above_0v5) lt $&half)
let under = under_1v0 or under_0v5
let under_s = -1
meas tran under_s integ under from=40u to=470u
if under_s < 0
  echo "ERROR: no time under the window could be read"
  quit 1
end
let under_us = 1e6 * under_s
echo "under_us = $&under_us"

* OVER-VOLTAGE STRETCHES
* Each flag's high stretches from the first event on. Both flags are low there, since both
* windows were good before it, so the k-th rising crossing pairs with the k-th falling one. The
* crossings are counted on the samples first, so that no measure is asked for one that is not
* there. A flag still high at the end of the run counts to the end.
let last = length(time) - 1
let before = last - 1
let after_first = time[1,last] ge 40u
let over_us = 0
let over_stretches = 0
foreach rail 1v0 0v5
  let high = v(over_$rail) gt $&half
  let step = high[1,last] - high[0,before]
  let rises = floor(mean((step gt 0) * after_first) * last + 0.5)
  let falls = floor(mean((step lt 0) * after_first) * last + 0.5)
  let longest = 0
  let k = 1
  while k <= rises
    meas tran t_rise when v(over_$rail)=$&half rise=$&k from=40u
    let t_fall = t_end
    if k <= falls
      meas tran t_fall when v(over_$rail)=$&half fall=$&k from=40u
    end
    let start_us = 1e6 * t_rise
    let length_us = 1e6 * (t_fall - t_rise)
    echo "over_$rail high at $&start_us us for $&length_us us"
    if t_fall - t_rise > longest
      let longest = t_fall - t_rise
    end
    let over_stretches = over_stretches + 1
    let k = k + 1
  end
  let stretch_us = 1e6 * longest
  echo "over_us_$rail = $&stretch_us"
  if stretch_us > over_us
    let over_us = stretch_us
  end
end
echo "over_us = $&over_us"
echo "over_stretches = $&over_stretches"

* EXCURSIONS
* each rail's highest and lowest from the first event on, against its value just before it
meas tran v1_high max v(vout_1v0) from=40u to=470u
meas tran v1_low min v(vout_1v0) from=40u to=470u
meas tran v5_high max v(vout_0v5) from=40u to=470u
meas tran v5_low min v(vout_0v5) from=40u to=470u
let v1_high_pct = 100 * (v1_high - v1_before) / v1_before
let v1_low_pct = 100 * (v1_low - v1_before) / v1_before
let v5_high_pct = 100 * (v5_high - v5_before) / v5_before
let v5_low_pct = 100 * (v5_low - v5_before) / v5_before
echo "v1_high_pct = $&v1_high_pct"
echo "v1_low_pct = $&v1_low_pct"
echo "v5_high_pct = $&v5_high_pct"
echo "v5_low_pct = $&v5_low_pct"
.endc
.end
