* witra plot ac_1v0: the ac_1v0 bench, with its loop gain written out at each load
.options method=gear reltol=1e-4
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/benches/fixture.inc

* 1.0 V RAIL WITH ITS LOOP OPEN
* ldo_1v0 as in netlist/ldo_1v0.sp, except that the OTA input is the global net loop_in.
* The soft start's clamp has its gate on the feedback node as well, so it hangs from loop_in:
* on the return side it closes a second, positive loop through xmp_ss that the break leaves
* whole, and with 100 dB around the main loop that turned the phase at 1 mHz to -180 degrees.
* The loop is broken by voltage injection: vinj, in series from the feedback node to loop_in,
* carries no DC, so the operating point is the closed loop's own, and at AC the loop gain is
* -v(return)/v(loop_in). The OTA and clamp gates behind it draw nothing against the divider's
* 250 kohm below tens of MHz. A 1 MH inductor with a 1 F injection capacitor broke the loop
* before; ngspice's transient fallback for an operating point could not close the loop through
* it, and left the 1.0 V rail at vin at ff.
.global loop_in
.subckt ldo_1v0 vin vss vref vout vfb en_h ib_ota ib_pass tap
xota vin vss loop_in vref gate en_h ib_ota ss ota
xss vin vss en_h ss loop_in softstart side=76
xpass vin vss gate vout en_h ib_pass tap pass_1v0
xdiv vout vfb vss div
cvfb vfb vss 10f
* wiring estimates of the OTA's bias input and output, moved up from ota.sp
cib_ota ib_ota vss 3f
cgate gate vss 3f
vinj loop_in vfb dc 0 ac 1
.ends ldo_1v0

xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
cready ready 0 5f
cvin_ok vin_ok 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
cov1 over_1v0 0 5f
cov5 over_0v5 0 5f
.include $ROOT/benches/trim_search.ctl

.control
foreach load 0 500u
  alter vload1 dc = $load
  op
  let vref_op = v(xdut.vref)
  let v1 = v(vout_1v0)
  let v5 = v(vout_0v5)
  if vref_op < 0.35 | vref_op > 0.65 | v1 < 0.8 | v1 > 1.2 | v5 < 0.4 | v5 > 0.6
    echo "ERROR: reference or rail out of range at the operating point, $&vref_op V, $&v1 V, $&v5 V"
    quit 1
  end

  ac dec 40 1m 100meg
  let loop = -v(xdut.vfb) / v(loop_in)

  * LOOP MARGIN
  * A loop with negative feedback starts near 0 degrees at 1 mHz. The margin is folded into
  * -180 to 180 degrees, so a loop 20 degrees past -180 at crossover prints -20.
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let phase_start = loop_phase[0]
  if abs(phase_start) > 30
    echo "ERROR: loop phase at the lowest frequency is $&phase_start deg, not near 0"
    quit 1
  end
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  if ugf <= 0
    echo "ERROR: the loop gain never falls through 0 dB"
    quit 1
  end
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm = 180 + phase_at_ugf
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  * loop gain at 1 mHz, which is the DC loop gain
  let gain = loop_db[0]

  * GATE POLE
  * 3 dB below the gm_ota x R_z plateau of the gate response, found where it is flattest between
  * a twentieth and three times the crossover, because the OTA feed-through leaves a valley near
  * 80 MHz whose slope also passes through zero
  let gate_db = db(v(xdut.xldo1.gate) / v(loop_in))
  let n = length(frequency)
  let flat_index = 0
  let flat_slope = 1e3
  let j = 1
  while j < n - 1
    if real(frequency[j]) > ugf / 20 & real(frequency[j]) < 3 * ugf
      let slope = abs(gate_db[j+1] - gate_db[j-1])
      if slope < flat_slope
        let flat_slope = slope
        let flat_index = j
      end
    end
    let j = j + 1
  end
  let plateau_db = gate_db[flat_index] - 3
  let plateau_hz = real(frequency[flat_index])
  meas ac gate_pole when gate_db=plateau_db fall=1 from=plateau_hz
  echo "pm_deg = $&pm"
  echo "gain_db = $&gain"
  echo "ugf_hz = $&ugf"
  echo "gate_pole_hz = $&gate_pole"

  * WAVEFORMS
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$load}.txt loop_db loop_phase
end
.endc
.end
