ldo_1v0 wake, load step and line regulation

* SUPPLY AND REFERENCE STAND-INS
vsup sup 0 {vdd}
rsup sup vin 1
vvref vref_src 0 0.5
rvref vref_src vref 10k
vctl ctl 0 dc 1 pulse(0 1 10u 100n 100n 1 2)
ben en_src 0 v = v(sup) * v(ctl)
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

* REGULATOR
xldo vin 0 vref vout vfb en_h ib_ota ib_pass tap ldo_1v0

* LOAD
* wake at zero load, 10 uA from 400 us, step to 500 uA at 600 us
iload vout 0 dc 0 pwl(0 0 400u 0 400.1u 10u 600u 10u 600.1u 500u)
cload vout esr 100n
resr esr 0 50m

* CONVERGENCE
* the same shunt and tolerance as the macro's fixture
.options rshunt=1e12 vntol=1e-4

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 0 0
set num_threads=1

* LINE REGULATION
let loads = vector(2)
let loads[1] = 500u
let k = 0
while k < 2
  let il = loads[k]
  alter iload dc = il
  op
  let vo = v(vout)
  let vr = v(vref)
  if (vr < 0.45) or (vr > 0.55)
    echo "ERROR: vref out of range at the operating point"
    quit 1
  end
  if (vo < 0.9) or (vo > 1.1)
    echo "ERROR: vout_1v0 out of range at the operating point"
    quit 1
  end
  if k = 0
    set vnom = "$&vo"
    let iq = (-i(vsup) - 4u - v(vout)/1meg)*1e6
    let err = (vo - 2*vr)*1000
    echo "vout = $&vo"
    echo "err_mv = $&err"
    echo "iq_ua = $&iq"
  end
  dc vsup 1.8 3.3 0.05
  let reg = abs(v(vout)[length(v(vout))-1] - v(vout)[0]) / 1.5 * 1000
  echo "reg_mv_per_v = $&reg"
  destroy all
  let k = k + 1
end
alter iload dc = 0

* WAKE AND LOAD STEP
tran 20n 750u 0 200n
let iin = -i(vsup)
meas tran ipeak max iin from=10u to=200u
let vfinal = $vnom
let v10 = 0.1*vfinal
let v90 = 0.9*vfinal
let v95 = 0.95*vfinal
let vlo = 0.99*vfinal
let vhi = 1.01*vfinal
meas tran t10 when v(vout)=v10 rise=1
meas tran t90 when v(vout)=v90 rise=1
meas tran t95 when v(vout)=v95 rise=1
let tlo = 0
let thi = 0
meas tran tlo when v(vout)=vlo cross=last from=10u to=400u
meas tran thi when v(vout)=vhi cross=last from=10u to=400u
meas tran vpre avg v(vout) from=590u to=600u
meas tran vmin min v(vout) from=600u to=750u
if (t10 <= 0) or (t90 <= t10) or (t95 <= 0) or (vmin <= 0)
  echo "ERROR: wake or step measurement failed"
  quit 1
end
let ramp = (t90 - t10)*1e6
let wake = (t95 - 10u)*1e6
let tset = tlo
if thi > tset
  let tset = thi
end
let settle = (tset - 10u)*1e6
let inrush = ipeak*1e3
let dip = (vpre - vmin)*1000
echo "ramp_us = $&ramp"
echo "wake_us = $&wake"
echo "settle_us = $&settle"
echo "inrush_ma = $&inrush"
echo "dip_mv = $&dip"
quit 0
.endc
.end
