ref: vref disturbance when an OTA input behind its own filter is enabled
xref vka 0 en low low low high vref vhi vtap ready d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ref
vka vka 0 {vka}
ven en 0 {vka}
rlow low 0 10k
rhigh high vka 10k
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
vd d1 0 1.0
rd2 d1 d2 1
rd3 d1 d3 1
rd4 d1 d4 1
rd5 d1 d5 1
rd6 d1 d6 1
rd7 d1 d7 1
rd8 d1 d8 1
rd9 d1 d9 1
rd10 d1 d10 1
rd11 d1 d11 1
rd12 d1 d12 1
* input pair charge when the OTA is enabled: 0.15 pF stepped by 0.3 V in 100 ns, both signs
ckick filt1 kick 0.15p
vkick kick 0 pwl(0 0 20u 0 20.1u 0.3 120u 0.3 120.1u 0)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 220u
meas tran vref_settled avg v(vref) from=10u to=19u
meas tran vref_max max v(vref) from=20u to=120u
meas tran vref_min min v(vref) from=120u to=220u
meas tran filt_max max v(filt1) from=20u to=120u
let up_pct = 100 * (vref_max - vref_settled) / vref_settled
let down_pct = 100 * (vref_settled - vref_min) / vref_settled
let filt_pct = 100 * (filt_max - vref_settled) / vref_settled
echo "vref_settled = $&vref_settled"
echo "kick_up_pct = $&up_pct"
echo "kick_down_pct = $&down_pct"
echo "filter_up_pct = $&filt_pct"
quit 0
.endc
.end
