ldo_1v0 loop gain, broken at the OTA input, zero and full load

* SUPPLY AND REFERENCE STAND-INS
vsup sup 0 {vdd}
rsup sup vin 1
vvref vref_src 0 0.5
rvref vref_src vref 10k
ven en_src 0 {vdd}
ren en_src en_h 1k

* REFERENCE SINK STAND-INS
* The reference's sinks mirror the current of its rhigh string held at 0.5 V, so every bias
* here follows that string over the resistor corners and temperature, as it does in the macro.
vstr str 0 0.5
xrstr str str_sense 0 rhigh w=0.5u l=1546u
vstr_sense str_sense 0 0
.param istr_tt = 99.87n
fota ib_ota 0 vstr_sense {1u / istr_tt}
bpass ib_pass 0 i = 0.5u * i(vstr_sense) / istr_tt * (1 - exp(-max(v(ib_pass), 0) / 0.05))
* the 4 uA bleed sink cannot pull below vss
bbleed vout 0 i = 4u * i(vstr_sense) / istr_tt * (1 - exp(-max(v(vout), 0) / 0.05))

* LOOP
* Voltage injection: vinj in series from vfb to the OTA input carries no DC, so the operating
* point is the closed loop's own, and the loop gain is -v(vfb)/v(inp). The OTA and clamp gates
* behind it are the feedback node's real load, so no dummy OTA stands in for them.
xota vin 0 inp vref gate en_h ib_ota ss ota
xss vin 0 en_h ss inp softstart side=76
* wiring estimates of the OTA's bias input and output, as in the rail's netlist
cib_ota ib_ota 0 3f
cgate gate 0 3f
xpass vin 0 gate vout en_h ib_pass tap pass_1v0
xdiv vout vfb 0 div
* wiring estimate of vfb between the divider and the OTA input, as in the rail's netlist
cvfb vfb 0 10f
vinj inp vfb dc 0 ac 1

* LOAD
* The load fades out below 50 mV, as the macro fixture's does: a plain 500 uA source let
* Newton carry the rail to -2 V, where no operating point was found at three crossings.
vload lsrc 0 0
bload vout 0 i = v(lsrc) * (1 - exp(-max(v(vout), 0) / 0.05))
cload vout esr 100n
resr esr 0 50m

* CONVERGENCE
* the same shunt and tolerance as the macro's fixture
.options rshunt=1e12 vntol=1e-4

.control
optran 1 1 1 0 0 0
set num_threads=1
let loads = vector(2)
let loads[1] = 500u
let k = 0
while k < 2
  let il = loads[k]
  alter vload dc = il
  op
  let vo = v(vout)
  let vr = v(vref)
  let vibo = v(ib_ota)
  let vibp = v(ib_pass)
  if (vr < 0.45) or (vr > 0.55)
    echo "ERROR: vref out of range at the operating point"
    quit 1
  end
  if (vo < 0.9) or (vo > 1.1)
    echo "ERROR: vout_1v0 out of range at the operating point"
    quit 1
  end
  if vibo < 0.3
    echo "ERROR: ib_ota sink below its compliance"
    quit 1
  end
  let err = (vo - 2*vr)*1000
  echo "vout = $&vo"
  echo "err_mv = $&err"

  ac dec 40 1m 100meg
  let t = -v(vfb)/v(inp)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  if ugf > 0
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    while pm > 360
      let pm = pm - 360
    end
    while pm < 0
      let pm = pm + 360
    end
  else
    echo "ERROR: no crossover"
    quit 1
  end
  * loop gain at 1 mHz, which is the DC loop gain
  let g0 = tdb[0]
  * OTA gain into the gate network at 1 mHz
  let gate_gain = db(v(gate)/v(inp))
  let ota0 = gate_gain[0]
  echo "ota_gain_db = $&ota0"
  * gate pole: 3 dB below the gm_ota x R_z plateau of the gate response. The plateau is searched
  * from a twentieth to three times the crossover only, because the OTA's feed-through leaves a
  * valley near 80 MHz whose slope also passes through zero.
  let hg = db(v(gate)/v(inp))
  let n = length(frequency)
  let iflat = 0
  let smin = 1e3
  let j = 1
  while j < n - 1
    if (real(frequency[j]) > ugf/20) and (real(frequency[j]) < 3*ugf)
      let sj = abs(hg[j+1] - hg[j-1])
      if sj < smin
        let smin = sj
        let iflat = j
      end
    end
    let j = j + 1
  end
  let hplat = hg[iflat]
  let fplat = real(frequency[iflat])
  let hpole = hplat - 3
  meas ac fgp when hg=hpole fall=1 from=fplat
  if fgp > 0
    echo "pm_deg = $&pm"
    echo "gain_db = $&g0"
    echo "ugf_hz = $&ugf"
    echo "gate_pole_hz = $&fgp"
  else
    echo "ERROR: no gate pole found"
    quit 1
  end
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
