* witra ref_vref: reference output at trim code 8 and the step of the 16 codes, at the operating point
.include $ROOT/netlist/ref.sp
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
.csparam vk={vka}
.options method=gear reltol=1e-4 vntol=1e-7

.control
optran 1 1 1 0 0 0
set num_threads=1
let vref_code0 = 0
let vref_code15 = 0

* CODE 8
op
let vref_code8 = v(vref)
let i_core = -i(vka)
if vref_code8 < 0.35 or vref_code8 > 0.65 or i_core < 0.2e-6 or i_core > 2e-6
  echo "ERROR: operating point out of range at code 8 (vref $&vref_code8 V, vka current $&i_core A)"
  quit 1
end
let ivka_ua = i_core * 1e6
echo "vref_code8 = $&vref_code8"
echo "ivka_code8_ua = $&ivka_ua"

* CODES 0 AND 15
alter vt3 dc = 0
op
let vref_code0 = v(vref)
alter vt0 dc = vk
alter vt1 dc = vk
alter vt2 dc = vk
alter vt3 dc = vk
op
let vref_code15 = v(vref)
if vref_code0 < 0.3 or vref_code15 > 0.75 or vref_code15 < vref_code0
  echo "ERROR: operating point out of range at code 0 or 15 ($&vref_code0 V, $&vref_code15 V)"
  quit 1
end
let trim_step_pct = 100 * ((vref_code15 / vref_code0) ^ (1 / 15) - 1)
echo "vref_code0 = $&vref_code0"
echo "vref_code15 = $&vref_code15"
echo "trim_step_pct = $&trim_step_pct"
quit 0
.endc
.end
