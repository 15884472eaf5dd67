* witra model: each rail from its enable at light load, reference already running
.options method=gear reltol=1e-4 rshunt=1e12 vntol=1e-4
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vin 1
vkasrc vka 0 {vka}

* PINS
* vka logic through 1 kohm. The reference starts at 2 us and is settled long before the
* 1.0 V rail is enabled at 40 us. The 0.5 V rail follows at 130 us, after the 1.0 V rail
* has settled at the slowest corner.
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
vrefen ref_en_s 0 pwl(0 0 2u 0 2.01u {vka})
ven1 en_1v0_s 0 pwl(0 0 40u 0 40.01u {vka})
ven5 en_0v5_s 0 pwl(0 0 130u 0 130.01u {vka})
rrefen ref_en_s ref_en 1k
ren1 en_1v0_s en_1v0 1k
ren5 en_0v5_s en_0v5 1k

* MACRO CORE
xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
* the reference's zero-current state is a DC solution too, so start Newton at the running core
.nodeset v(xdut.xref.nbias)=0.49 v(xdut.xref.pbias)=0.86 v(xdut.xref.kick)=1.2 v(xdut.xref.idle)=0
.nodeset v(xdut.xref.vcore)=0.36 v(xdut.xref.amp_out)=0.87 v(xdut.xref.fb)=0.36 v(xdut.xref.vbias)=0.58
cready ready 0 5f
cvin_ok vin_ok 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
cov1 over_1v0 0 5f
cov5 over_0v5 0 5f

* LOADS
* no external load, as in the wake of the cycle bench
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
cout5 vout_0v5 0 10n

.csparam vka_half={vka/2}
.csparam vdd_half={vdd/2}
.save v(en_1v0) v(en_0v5) v(xdut.en_h1) v(xdut.en_h5) v(vout_1v0) v(vout_0v5) v(xdut.vfb) v(xdut.vref)

.control
optran 1 1 1 0 0 0
tran 100n 200u

* FINAL VALUES
let v1_end = -1
let v5_end = -1
let vfb_end = -1
let vref_end = -1
meas tran v1_end find v(vout_1v0) at=199u
meas tran v5_end find v(vout_0v5) at=199u
meas tran vfb_end find v(xdut.vfb) at=199u
meas tran vref_end find v(xdut.vref) at=199u
if vref_end < 0.35 | vref_end > 0.65 | v1_end < 0.8 | v1_end > 1.2 | v5_end < 0.4 | v5_end > 0.6
  echo "ERROR: reference or rails out of range at the end, vref $&vref_end V, rails $&v1_end V and $&v5_end V"
  quit 1
end

* ENABLES
let t1_en = -1
let t1_h = -1
let t5_en = -1
let t5_h = -1
meas tran t1_en when v(en_1v0)=$&vka_half rise=1
meas tran t1_h when v(xdut.en_h1)=$&vdd_half rise=1
meas tran t5_en when v(en_0v5)=$&vka_half rise=1
meas tran t5_h when v(xdut.en_h5)=$&vdd_half rise=1

* RAIL CROSSINGS
* 10 and 70 % give the charging current. The knee is where the slope falls to half of that,
* and the settling time constant comes from the first 30 % of the step left at the knee,
* which is where the comparator trips.
let t1_10 = -1
let t1_70 = -1
let t1_knee = -1
let v1_knee = -1
let t1_tail = -1
let level = 0.1 * v1_end
meas tran t1_10 when v(vout_1v0)=$&level rise=1 from=40u
let level = 0.7 * v1_end
meas tran t1_70 when v(vout_1v0)=$&level rise=1 from=40u
let slope1 = deriv(v(vout_1v0))
let level = 0.3 * v1_end / (t1_70 - t1_10)
meas tran t1_knee when slope1=$&level fall=1 from=$&t1_70
meas tran v1_knee find v(vout_1v0) at=$&t1_knee
* A rail that rises past its final value after the knee overshoots and has no tail to fit.
let v1_peak = -1
meas tran v1_peak max v(vout_1v0) from=$&t1_knee to=199u
if v1_knee < v1_end & v1_peak < v1_end + 1e-4
  let level = v1_knee + 0.3 * (v1_end - v1_knee)
  meas tran t1_tail when v(vout_1v0)=$&level rise=1 from=$&t1_knee
end

let t5_10 = -1
let t5_70 = -1
let t5_knee = -1
let v5_knee = -1
let t5_tail = -1
let level = 0.1 * v5_end
meas tran t5_10 when v(vout_0v5)=$&level rise=1 from=130u
let level = 0.7 * v5_end
meas tran t5_70 when v(vout_0v5)=$&level rise=1 from=130u
let slope5 = deriv(v(vout_0v5))
let level = 0.3 * v5_end / (t5_70 - t5_10)
meas tran t5_knee when slope5=$&level fall=1 from=$&t5_70
meas tran v5_knee find v(vout_0v5) at=$&t5_knee
* A rail that rises past its final value after the knee overshoots and has no tail to fit.
let v5_peak = -1
meas tran v5_peak max v(vout_0v5) from=$&t5_knee to=199u
if v5_knee < v5_end & v5_peak < v5_end + 1e-4
  let level = v5_knee + 0.3 * (v5_end - v5_knee)
  meas tran t5_tail when v(vout_0v5)=$&level rise=1 from=$&t5_knee
end

echo "raw_v1_end = $&v1_end"
echo "raw_v5_end = $&v5_end"
echo "raw_vfb_end = $&vfb_end"
echo "raw_t1_en = $&t1_en"
echo "raw_t1_h = $&t1_h"
echo "raw_t1_10 = $&t1_10"
echo "raw_t1_70 = $&t1_70"
echo "raw_t1_knee = $&t1_knee"
echo "raw_v1_knee = $&v1_knee"
echo "raw_t1_tail = $&t1_tail"
echo "raw_v1_peak = $&v1_peak"
echo "raw_t5_en = $&t5_en"
echo "raw_t5_h = $&t5_h"
echo "raw_t5_10 = $&t5_10"
echo "raw_t5_70 = $&t5_70"
echo "raw_t5_knee = $&t5_knee"
echo "raw_v5_knee = $&v5_knee"
echo "raw_t5_tail = $&t5_tail"
echo "raw_v5_peak = $&v5_peak"
.endc
.end
