ldo_0v5 wake from a discharged output, overshoot and settling

* SUPPLY AND REFERENCE STAND-INS
vsup sup 0 {vdd}
rsup sup vin 1
vvref vref_src 0 0.5
rvref vref_src vref 10k
vctl ctl 0 dc 1 pulse(0 1 10u 100n 100n 1 2)
ben en_src 0 v = v(sup) * v(ctl)
ren en_src en_h 1k

* REFERENCE SINK STAND-INS
* Every bias follows an rhigh string held at 0.5 V, as in the macro. The pass bias sink cannot
* pull its pin below vss, as an ideal sink would while the pin is idle.
vstr str 0 0.5
xrstr str str_sense 0 rhigh w=0.5u l=1546u
vstr_sense str_sense 0 0
.param istr_tt = 99.87n
fota ib_ota 0 vstr_sense {0.5u / istr_tt}
bpass ib_pass 0 i = 0.25u * i(vstr_sense) / istr_tt * (1 - exp(-max(v(ib_pass), 0) / 0.05))

* REGULATOR
xldo vin 0 vref vout en_h ib_ota ib_pass tap ldo_0v5

* LOAD
* iop comes from the command line, for example sim.sh tt DECK RUNDIR NETLISTS -- iop=0
biload vout 0 i = {iop} * (1 - exp(-max(v(vout), 0) / 0.05))
cload vout 0 10n

* CONVERGENCE
.options method=gear reltol=1e-4 rshunt=1e12 vntol=1e-4

.control
optran 1 1 1 0 0 0
set num_threads=1

* FINAL VALUE
alter vctl dc = 1
op
let vf = v(vout)
set vfs = "$&vf"
alter vctl dc = 0

* WAKE
tran 20n 200u
let vfinal = $vfs
let v95 = 0.95 * vfinal
meas tran t95 when v(vout)=v95 rise=1
meas tran vmax max v(vout) from=10u to=200u
meas tran v150 find v(vout) at=150u
meas tran ipeak min i(vsup) from=10u to=200u
if t95 <= 0
  echo "ERROR: the rail never reached 95 %"
  quit 1
end
let ta = t95 + 20u
meas tran va find v(vout) at=ta
let wake = (t95 - 10u) * 1e6
let peak = (vmax - vfinal) / vfinal * 100
let err20 = (va - vfinal) / vfinal * 100
let err150 = (v150 - vfinal) / vfinal * 100
echo "wake_us = $&wake"
echo "peak_pct = $&peak"
echo "err20_pct = $&err20"
echo "err150_pct = $&err150"
let ipeak_ma = -ipeak * 1000
echo "ipeak_ma = $&ipeak_ma"
quit 0
.endc
.end
