* witra model: both rails at light load, enabled at the times that the sequencer gives them
* rshunt is 1e15, as in benches/macro.inc, and never 1e12 as in rails.sp. With 1e12 the 1.0 V
* rail's limit detector at ff started the other way at enable, and the rail peaked at +5.1 %
* instead of +0.1 %. vntol and the 1 fA/V shunt are both needed for the operating point at ss
* with the drawn OTA and the 1.0 V limit slipped. reltol is 1e-3, as in wake.sp and the cycle
* bench. At 1e-4 gmin and source stepping both failed on the powered-down macro at 25 C, and with
* the reduced extraction that keeps couplings of 1 fF and more the transient stopped at ss with
* 'timestep too small' on vin 8.3 us after ref_en rose (CI of 4c0c821). At 1e-3 it
* runs at tt, ss and ff on these netlists (with every coupling decoupled, 1e-3 had stopped at ff
* instead), and at 30 C it moved the rail peaks by under 0.2 mV. The transient operating point is
* no way out, because it leaves the disabled OTAs' tails near vin instead of their DC 64 mV, and
* at 30 C that took 4.9 mV off the 0.5 V peak.
.options method=gear reltol=1e-3 vntol=1e-4 rshunt=1e15
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vin 1
vkasrc vka 0 {vka}

* PINS
* vka logic through 1 kohm. t_ref, t_1v0 and t_0v5 are the enable edges of the model's own
* wake, run first on the parameters of benches/model/rails.sp. The 0.5 V rail then starts
* while the 1.0 V rail is still at the top of its ramp, as it does in the macro.
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
vrefen ref_en_s 0 pwl(0 0 {t_ref} 0 {t_ref + 10n} {vka})
ven1 en_1v0_s 0 pwl(0 0 {t_1v0} 0 {t_1v0 + 10n} {vka})
ven5 en_0v5_s 0 pwl(0 0 {t_0v5} 0 {t_0v5 + 10n} {vka})
rrefen ref_en_s ref_en 1k
ren1 en_1v0_s en_1v0 1k
ren5 en_0v5_s en_0v5 1k

* MACRO CORE
xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
cready ready 0 5f
cvin_ok vin_ok 0 5f
cpg1 pg_1v0 0 5f
cpg5 pg_0v5 0 5f
cov1 over_1v0 0 5f
cov5 over_0v5 0 5f

* LOADS
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
cout5 vout_0v5 0 10n

.csparam vka_half={vka/2}
.csparam vdd_half={vdd/2}
.csparam t_1v0={t_1v0}
.csparam t_0v5={t_0v5}
.csparam t_end={t_end}
.csparam t_last={t_end - 1u}
.save v(en_1v0) v(en_0v5) v(xdut.en_h1) v(xdut.en_h5) v(vout_1v0) v(vout_0v5) v(xdut.vfb) v(xdut.vref) v(xdut.vhi)
.save v(over_1v0) v(over_0v5) v(xdut.discharge_0v5) v(xdut.tap_0v5)

.control
optran 1 1 1 0 0 0
tran 100n $&t_end

* END VALUES
let v1_end = -1
let v5_end = -1
let vfb_end = -1
let vref_end = -1
let vhi_end = -1
let tap5_end = -1
meas tran v1_end find v(vout_1v0) at=$&t_last
meas tran v5_end find v(vout_0v5) at=$&t_last
meas tran vfb_end find v(xdut.vfb) at=$&t_last
meas tran vref_end find v(xdut.vref) at=$&t_last
meas tran vhi_end find v(xdut.vhi) at=$&t_last
meas tran tap5_end find v(xdut.tap_0v5) at=$&t_last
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
* As in rails.sp: 10 and 70 % of the end value give the charging current, and the knee is
* where the slope falls to half of that. After a peak the pass device is off, and the rail
* falls at its bleed current into its capacitor. The fall is read over the 30 us from 10 us
* after the peak, once the gate has reached the input rail.
let t1_10 = -1
let t1_70 = -1
let t1_knee = -1
let v1_knee = -1
let t1_tail = -1
let v1_peak = -1
let t1_peak = -1
let v1_fall_start = -1
let v1_fall_end = -1
let level = 0.1 * v1_end
meas tran t1_10 when v(vout_1v0)=$&level rise=1 from=$&t_1v0
let level = 0.7 * v1_end
meas tran t1_70 when v(vout_1v0)=$&level rise=1 from=$&t_1v0
let slope1 = deriv(v(vout_1v0))
let level = 0.3 * v1_end / (t1_70 - t1_10)
meas tran t1_knee when slope1=$&level fall=1 from=$&t1_70
meas tran v1_knee find v(vout_1v0) at=$&t1_knee
* Past the knee a rail under its soft start follows the ramp; 95 % of the end value is where
* its window's low edge lets the sequencer go on, so the model takes the follow slope up to it.
let t1_95 = -1
let level = 0.95 * v1_end
if v1_knee < level
  meas tran t1_95 when v(vout_1v0)=$&level rise=1 from=$&t1_knee
end
meas tran v1_peak max v(vout_1v0) from=$&t1_knee to=$&t_last
meas tran t1_peak max_at v(vout_1v0) from=$&t1_knee to=$&t_last
if v1_knee < v1_end & v1_peak < v1_end + 1e-4
  let level = v1_knee + 0.3 * (v1_end - v1_knee)
  meas tran t1_tail when v(vout_1v0)=$&level rise=1 from=$&t1_knee
end
let t_fall_start = t1_peak + 10u
let t_fall_end = t1_peak + 40u
if v1_peak >= v1_end + 1e-4 & t_fall_end < t_end
  meas tran v1_fall_start find v(vout_1v0) at=$&t_fall_start
  meas tran v1_fall_end find v(vout_1v0) at=$&t_fall_end
end

let t5_10 = -1
let t5_70 = -1
let t5_knee = -1
let v5_knee = -1
let t5_tail = -1
let v5_peak = -1
let t5_peak = -1
let v5_fall_start = -1
let v5_fall_end = -1
let level = 0.1 * v5_end
meas tran t5_10 when v(vout_0v5)=$&level rise=1 from=$&t_0v5
let level = 0.7 * v5_end
meas tran t5_70 when v(vout_0v5)=$&level rise=1 from=$&t_0v5
let slope5 = deriv(v(vout_0v5))
let level = 0.3 * v5_end / (t5_70 - t5_10)
meas tran t5_knee when slope5=$&level fall=1 from=$&t5_70
meas tran v5_knee find v(vout_0v5) at=$&t5_knee
* Past the knee a rail under its soft start follows the ramp; 95 % of the end value is where
* its window's low edge lets the sequencer go on, so the model takes the follow slope up to it.
let t5_95 = -1
let level = 0.95 * v5_end
if v5_knee < level
  meas tran t5_95 when v(vout_0v5)=$&level rise=1 from=$&t5_knee
end
meas tran v5_peak max v(vout_0v5) from=$&t5_knee to=$&t_last
meas tran t5_peak max_at v(vout_0v5) from=$&t5_knee to=$&t_last
if v5_knee < v5_end & v5_peak < v5_end + 1e-4
  let level = v5_knee + 0.3 * (v5_end - v5_knee)
  meas tran t5_tail when v(vout_0v5)=$&level rise=1 from=$&t5_knee
end

* DISCHARGE EDGES
* The 0.5 V rail's discharge comparator, read at the rail as the over-voltage edges below.
* Its clear lags the fast fall under the sink, and the rail's voltage there holds that lag.
let t5_dis = -1
let t5_undis = -1
let v5_dis = -1
let v5_undis = -1
let dis_high = -1
let dis_last = -1
meas tran dis_high max v(xdut.discharge_0v5) from=$&t_0v5 to=$&t_last
meas tran dis_last find v(xdut.discharge_0v5) at=$&t_last
if dis_high > vka_half
  meas tran t5_dis when v(xdut.discharge_0v5)=$&vka_half rise=1 from=$&t_0v5
  meas tran v5_dis find v(vout_0v5) at=$&t5_dis
  if dis_last < vka_half
    meas tran t5_undis when v(xdut.discharge_0v5)=$&vka_half fall=1 from=$&t5_dis
    meas tran v5_undis find v(vout_0v5) at=$&t5_undis
  end
end

* The fall starts 10 us after the peak, or after the discharge has cleared. On the 0.5 V rail
* the loop is back by then, and model.py takes that rail's bleed from discharge.sp instead.
let t_fall_start = t5_peak + 10u
if t5_undis > t5_peak
  let t_fall_start = t5_undis + 10u
end
let t_fall_end = t_fall_start + 30u
let dis_done = 1
if t5_dis > 0 & t5_undis < 0
  let dis_done = 0
end
if v5_peak >= v5_end + 1e-4 & t_fall_end < t_end & dis_done
  meas tran v5_fall_start find v(vout_0v5) at=$&t_fall_start
  meas tran v5_fall_end find v(vout_0v5) at=$&t_fall_end
end

* OVER-VOLTAGE EDGES
* Each rail's own comparator, where the overshoot takes it over vhi. Near its trip the comparator
* is slow, and vhi dips while the 0.5 V loop starts, so whether a peak this close to the trip
* sets it is read here and not from the ramp of ref.sp.
let t1_over = -1
let t1_clear = -1
let vfb_over = -1
let vfb_clear = -1
* A when that finds no crossing prints an error line, which fails the run, so each edge is
* measured only where the comparator's output shows one.
let over_high = -1
let over_last = -1
meas tran over_high max v(over_1v0) from=$&t_1v0 to=$&t_last
meas tran over_last find v(over_1v0) at=$&t_last
if over_high > vka_half
  meas tran t1_over when v(over_1v0)=$&vka_half rise=1 from=$&t_1v0
  meas tran vfb_over find v(xdut.vfb) at=$&t1_over
  if over_last < vka_half
    meas tran t1_clear when v(over_1v0)=$&vka_half fall=1 from=$&t1_over
    meas tran vfb_clear find v(xdut.vfb) at=$&t1_clear
  end
end
let t5_over = -1
let t5_clear = -1
let v5_over = -1
let v5_clear = -1
let over_high = -1
let over_last = -1
meas tran over_high max v(over_0v5) from=$&t_0v5 to=$&t_last
meas tran over_last find v(over_0v5) at=$&t_last
if over_high > vka_half
  meas tran t5_over when v(over_0v5)=$&vka_half rise=1 from=$&t_0v5
  meas tran v5_over find v(vout_0v5) at=$&t5_over
  if over_last < vka_half
    meas tran t5_clear when v(over_0v5)=$&vka_half fall=1 from=$&t5_over
    meas tran v5_clear find v(vout_0v5) at=$&t5_clear
  end
end

echo "raw_v1_end = $&v1_end"
echo "raw_v5_end = $&v5_end"
echo "raw_vfb_end = $&vfb_end"
echo "raw_vref_end = $&vref_end"
echo "raw_vhi_end = $&vhi_end"
echo "raw_tap5_end = $&tap5_end"
echo "raw_t1_en = $&t1_en"
echo "raw_t1_h = $&t1_h"
echo "raw_t1_10 = $&t1_10"
echo "raw_t1_70 = $&t1_70"
echo "raw_t1_knee = $&t1_knee"
echo "raw_v1_knee = $&v1_knee"
echo "raw_t1_tail = $&t1_tail"
echo "raw_t1_95 = $&t1_95"
echo "raw_v1_peak = $&v1_peak"
echo "raw_t1_peak = $&t1_peak"
echo "raw_v1_fall_start = $&v1_fall_start"
echo "raw_v1_fall_end = $&v1_fall_end"
echo "raw_t5_en = $&t5_en"
echo "raw_t5_h = $&t5_h"
echo "raw_t5_10 = $&t5_10"
echo "raw_t5_70 = $&t5_70"
echo "raw_t5_knee = $&t5_knee"
echo "raw_v5_knee = $&v5_knee"
echo "raw_t5_tail = $&t5_tail"
echo "raw_t5_95 = $&t5_95"
echo "raw_v5_peak = $&v5_peak"
echo "raw_t5_peak = $&t5_peak"
echo "raw_v5_fall_start = $&v5_fall_start"
echo "raw_v5_fall_end = $&v5_fall_end"
echo "raw_t1_over = $&t1_over"
echo "raw_t1_clear = $&t1_clear"
echo "raw_vfb_over = $&vfb_over"
echo "raw_vfb_clear = $&vfb_clear"
echo "raw_t5_over = $&t5_over"
echo "raw_t5_clear = $&t5_clear"
echo "raw_v5_over = $&v5_over"
echo "raw_v5_clear = $&v5_clear"
echo "raw_t5_dis = $&t5_dis"
echo "raw_t5_undis = $&t5_undis"
echo "raw_v5_dis = $&v5_dis"
echo "raw_v5_undis = $&v5_undis"
.endc
.end
