* witra plot ref_temp: vref from 0 to 70 C at code 8 and at the trimmed code, written out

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
set wr_singlescale
set wr_vecnames

* TEMPERATURE SWEEP AT EACH CODE
foreach code 8 $CODE
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alter vt0 dc = b0 * vk
  alter vt1 dc = b1 * vk
  alter vt2 dc = b2 * vk
  alter vt3 dc = b3 * vk
  dc temp 0 70 5
  let v_ref = v(vref)
  let i_core = -i(vka)
  let v_low = minimum(v_ref)
  let v_high = maximum(v_ref)
  let i_low = minimum(i_core)
  if v_low < 0.35 or v_high > 0.65 or i_low < 0.2e-6
    echo "ERROR: reference out of range in the sweep at code $code (vref $&v_low to $&v_high V, vka current down to $&i_low A)"
    quit 1
  end
  let points = length(v_ref)
  echo "vref_points_code_$code = $&points"
  wrdata ref_temp_{$code}.txt v(vref)
end
quit 0
.endc
.end
