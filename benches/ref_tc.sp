* witra ref_tc: reference drift at trim code 8 from 0 to 70 C, box method over 1 C steps
xref vka 0 en trim0 trim1 trim2 trim3 vref vhi vtap ready d_ota1 d_ota2 d_pass1 d_pass2 d_bleed d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5 d_cmp6 d_cmp7 ref

* SUPPLY AND PINS
vka vka 0 {vka}
ven en 0 {vka}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vka}

* LOADS
* next stages as in ref_trim.sp
rfilt1 vref filt1 2meg
cfilt1 filt1 0 2p
rfilt2 vref filt2 2meg
cfilt2 filt2 0 2p
cvtap vtap 0 75f
cvhi vhi 0 50f
* wiring outside the cell on its port nets, as in witra_core.sp
cwire_vhi vhi 0 30f
cwire_vref vref 0 20f
cwire_ready ready 0 5f
* every sink into 1.0 V
vsink d_ota1 0 1.0
rsink2 d_ota1 d_ota2 1
rsink3 d_ota1 d_pass1 1
rsink4 d_ota1 d_pass2 1
rsink5 d_ota1 d_bleed 1
rsink6 d_ota1 d_cmp1 1
rsink7 d_ota1 d_cmp2 1
rsink8 d_ota1 d_cmp3 1
rsink9 d_ota1 d_cmp4 1
rsink10 d_ota1 d_cmp5 1
rsink11 d_ota1 d_cmp6 1
rsink12 d_ota1 d_cmp7 1

* The operating point has a zero-current solution as well. Start the solver in the running state
* and reject any point where the core is not running.
.nodeset v(xref.nbias)=0.49 v(xref.pbias)=0.85 v(xref.kick)=1.2 v(xref.idle)=0 v(xref.delay)=1.2 v(xref.ready_b)=0 v(xref.vbias)=0.58
.options method=gear reltol=1e-4 vntol=1e-7

.control
optran 1 1 1 0 0 0
set num_threads=1
let vref_27c = 0
let vref_0c = 0
let vref_70c = 0
let tc_ppm_per_c = 0

* OPERATING POINT AT THE CORNER
op
let i_core = -i(vka)
let vref_corner = v(vref)
if vref_corner < 0.35 or vref_corner > 0.65 or i_core < 0.2e-6 or i_core > 2e-6
  echo "ERROR: operating point out of range (vref $&vref_corner V, vka current $&i_core A)"
  quit 1
end

* SWEEP, 1 C STEPS
* The deck keeps the corner's own temperature and sweeps around it, so 27 C is a point of the
* sweep rather than an option.
dc temp 0 70 1
let v_ref = v(vref)
let points = length(v_ref)
let v_low = minimum(v_ref)
let v_high = maximum(v_ref)
let i_low = minimum(-i(vka))
if points < 71 or v_low < 0.35 or v_high > 0.65 or i_low < 0.2e-6
  echo "ERROR: reference out of range in the sweep ($&points points, vref $&v_low to $&v_high V, vka current down to $&i_low A)"
  quit 1
end
let vref_27c = v_ref[27]
let vref_0c = v_ref[0]
let vref_70c = v_ref[70]
let tc_ppm_per_c = (v_high - v_low) / vref_27c / 70 * 1e6
echo "vref_27c = $&vref_27c"
echo "vref_0c = $&vref_0c"
echo "vref_70c = $&vref_70c"
echo "tc_ppm_per_c = $&tc_ppm_per_c"
quit 0
.endc
.end
