reference trim, temperature, supply current and bias sinks

xref vka 0 en trim0 trim1 trim2 trim3 vref vhi vtap ready d_ota1 d_ota2 d_pass1 d_pass2 d_bleed d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5 d_cmp6 d_cmp7 ref

* SUPPLY AND PINS
vka vka 0 {vka}
* dc value for the operating points, the waveform for the supply-current transient
ven en_source 0 dc {vka} pwl(0 0 10u 0 10.1u {vka} 120u {vka} 120.1u 0)
ren en_source en 1k
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vka}

* LOADS
* two OTA inputs, each behind its own filter, three comparators on vtap and two on vhi
rfilt1 vref filt1 2meg
cfilt1 filt1 0 2p
rfilt2 vref filt2 2meg
cfilt2 filt2 0 2p
cvtap vtap 0 75f
cvhi vhi 0 50f
* wiring outside the cell on the reference's port nets, moved up from ref.sp
cwire_vhi vhi 0 30f
cwire_vref vref 0 20f
cwire_ready ready 0 5f
vota1 d_ota1 0 1.0
vota2 d_ota2 0 1.0
vpass1 d_pass1 0 1.0
vpass2 d_pass2 0 1.0
vbleed d_bleed 0 1.0
vcmp1 d_cmp1 0 1.0
vcmp2 d_cmp2 0 1.0
vcmp3 d_cmp3 0 1.0
vcmp4 d_cmp4 0 1.0
vcmp5 d_cmp5 0 1.0
vcmp6 d_cmp6 0 1.0
vcmp7 d_cmp7 0 1.0

* The operating point has a zero-current solution as well. Start the solver in the running state
* and reject any point where the core is not running.
.nodeset v(xref.nbias)=0.49 v(xref.pbias)=0.85 v(xref.kick)=1.2 v(xref.idle)=0 v(xref.delay)=1.2 v(xref.ready_b)=0 v(xref.vbias)=0.58
.csparam vk={vka}
.options method=gear reltol=1e-4 vntol=1e-7

.control
optran 1 1 1 0 0 0
set num_threads=1
* results that outlive one analysis must exist before the first one, in the constants plot
let ib_bleed_0v3_ua = 0
let ib_bleed_3v6_ua = 0
let vref_0c = 0
let vref_27c = 0
let vref_70c = 0

* TRIM SWEEP AT 27 C
option temp=27
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alter vt0 dc = b0 * vk
  alter vt1 dc = b1 * vk
  alter vt2 dc = b2 * vk
  alter vt3 dc = b3 * vk
  op
  let v_ref = v(vref)
  let v_tap = v(vtap)
  let i_core = -i(vka)
  if v_ref < 0.35 or v_ref > 0.65 or i_core < 0.2e-6 or i_core > 2e-6
    echo "ERROR: operating point out of range at code $&code (vref $&v_ref V, vka current $&i_core A)"
    quit 1
  end
  echo "vref_code_$&code = $&v_ref"
  echo "vtap_code_$&code = $&v_tap"
  let hi_ratio = v(vhi) / v_ref
  echo "vhi_ratio_code_$&code = $&hi_ratio"
  let code = code + 1
end

* BIAS SINKS AT CODE 8, 27 C
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = vk
op
let v_ref = v(vref)
if v_ref < 0.4 or v_ref > 0.6
  echo "ERROR: operating point out of range at code 8 (vref $&v_ref V)"
  quit 1
end
let ib_ota1_ua = -i(vota1) * 1e6
let ib_ota2_ua = -i(vota2) * 1e6
let ib_pass1_ua = -i(vpass1) * 1e6
let ib_pass2_ua = -i(vpass2) * 1e6
let ib_bleed_ua = -i(vbleed) * 1e6
let ib_cmp1_ua = -i(vcmp1) * 1e6
let ib_cmp2_ua = -i(vcmp2) * 1e6
let ib_cmp3_ua = -i(vcmp3) * 1e6
let ib_cmp4_ua = -i(vcmp4) * 1e6
let ib_cmp5_ua = -i(vcmp5) * 1e6
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "ib_pass1_ua = $&ib_pass1_ua"
echo "ib_pass2_ua = $&ib_pass2_ua"
echo "ib_bleed_ua = $&ib_bleed_ua"
echo "ib_cmp1_ua = $&ib_cmp1_ua"
echo "ib_cmp2_ua = $&ib_cmp2_ua"
echo "ib_cmp3_ua = $&ib_cmp3_ua"
echo "ib_cmp4_ua = $&ib_cmp4_ua"
echo "ib_cmp5_ua = $&ib_cmp5_ua"

* sink compliance, bleed at the ends of its drain range
alter vbleed dc = 0.3
op
let ib_bleed_0v3_ua = -i(vbleed) * 1e6
alter vbleed dc = 3.6
op
let ib_bleed_3v6_ua = -i(vbleed) * 1e6
alter vbleed dc = 1.0
echo "ib_bleed_0v3_ua = $&ib_bleed_0v3_ua"
echo "ib_bleed_3v6_ua = $&ib_bleed_3v6_ua"

* TEMPERATURE AT CODE 8
option temp=0
op
let vref_0c = v(vref)
option temp=70
op
let vref_70c = v(vref)
option temp=27
op
let vref_27c = v(vref)
if vref_0c < 0.4 or vref_0c > 0.6 or vref_70c < 0.4 or vref_70c > 0.6
  echo "ERROR: operating point out of range over temperature"
  quit 1
end
let corners = vector(3)
let corners[0] = vref_0c
let corners[1] = vref_27c
let corners[2] = vref_70c
let vref_max = maximum(corners)
let vref_min = minimum(corners)
let vref_tc_ppm = (vref_max - vref_min) / vref_27c / 70 * 1e6
echo "vref_0c = $&vref_0c"
echo "vref_27c = $&vref_27c"
echo "vref_70c = $&vref_70c"
echo "vref_tc_ppm = $&vref_tc_ppm"

* SUPPLY CURRENT, SETTLED TRANSIENT FROM EN LOW
* en rises at 10 us and falls at 120 us; both currents are averaged once settled
tran 20n 220u 0 1u
let iq_vka_ua = -1
let ioff_vka_na = -1
let ready_on = -1
let ready_off = -1
meas tran iq_avg avg i(vka) from=90u to=115u
meas tran ioff_avg avg i(vka) from=190u to=220u
meas tran ready_on find v(ready) at=115u
meas tran ready_off find v(ready) at=220u
meas tran vref_on find v(vref) at=115u
if ready_on < vk/2 or ready_off > vk/2 or vref_on < 0.4
  echo "ERROR: reference did not start or stop in the supply-current run"
  quit 1
end
let iq_vka_ua = -iq_avg * 1e6
let ioff_vka_na = -ioff_avg * 1e9
echo "iq_vka_ua = $&iq_vka_ua"
echo "ioff_vka_na = $&ioff_vka_na"
quit 0
.endc
.end
