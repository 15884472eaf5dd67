reference start-up from enable and from keep-alive ramps

* ONE CASE: ref with its loads
.subckt startup_case rail en vref vtap ready
xref rail 0 en_pin low low low high vref vhi vtap ready ota1 ota2 pass1 pass2 bleed cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 ref
ren en en_pin 1k
rlow low 0 10k
rhigh high rail 10k

* consumers' inputs: two OTA input pairs on vref, each behind its own filter, three comparator
* inputs on vtap, two on vhi, a flop on ready
rfilt1 vref filt1 2meg
cfilt1 filt1 0 2p
rfilt2 vref filt2 2meg
cfilt2 filt2 0 2p
cvtap vtap 0 75f
cvhi vhi 0 50f
cready ready 0 5f
* wiring outside the cell on the reference's port nets, moved up from ref.sp
cwire_vhi vhi 0 30f
cwire_vref vref 0 20f
cwire_ready ready 0 5f

* each sink into a node a diode drop below the input rail, where the OTAs' and pass cells'
* bias diodes hold it
vload load 0 {vdd - 1.0}
rota1 load ota1 10k
rota2 load ota2 10k
rpass1 load pass1 10k
rpass2 load pass2 10k
rbleed load bleed 10k
rcmp1 load cmp1 10k
rcmp2 load cmp2 10k
rcmp3 load cmp3 10k
rcmp4 load cmp4 10k
rcmp5 load cmp5 10k
rcmp6 load cmp6 10k
rcmp7 load cmp7 10k
.ends startup_case

* CASE 1: en rises at 20 us, vka steady
vka1 rail1 0 {vka}
ven1 en1 0 pwl(0 0 20u 0 20.1u {vka})
x1 rail1 en1 vref1 vtap1 ready1 startup_case

* CASE 2: vka ramps in 1 us, en tied high
vka2 supply2 0 pwl(0 0 1u {vka})
rka2 supply2 rail2 10
ren2 rail2 en2 10k
x2 rail2 en2 vref2 vtap2 ready2 startup_case

* CASE 3: vka ramps in 1 ms, en tied high
vka3 supply3 0 pwl(0 0 1m {vka})
rka3 supply3 rail3 10
ren3 rail3 en3 10k
x3 rail3 en3 vref3 vtap3 ready3 startup_case

.csparam vk={vka}
* A 1e15 ohm shunt on every node (1 fA per volt) keeps the 1 ms vka ramp running at ss with a
* dead reference, where it stopped with 'timestep too small' and gave no value.
.options method=gear reltol=1e-4 vntol=1e-7 rshunt=1e15
.save v(vref1) v(vref2) v(vref3) v(ready1) v(ready2) v(ready3) v(x1.load) i(vka1) v(x1.ota1) v(x1.bleed)

.control
optran 1 1 1 0 0 0
set num_threads=1

* OFF STATE AT THE OPERATING POINT
op
let vref_off = max(abs(v(vref1)), max(abs(v(vref2)), abs(v(vref3))))
let ready_off = max(v(ready1), max(v(ready2), v(ready3)))
let sink_off = (v(x1.load) - v(x1.bleed)) / 10e3
if vref_off > 0.05 or ready_off > vk/2 or abs(sink_off) > 1e-9
  echo "ERROR: reference not off at the operating point (vref $&vref_off V, ready $&ready_off V, bleed sink $&sink_off A)"
  quit 1
end

tran 20n 1.2m 0 2u
let half = vk/2
let failed = 0
* A ready that never rises fails the bench in either of two ways. A reference that stayed dead
* prints its output at the end of the run as vref_at_ready, the value that the sequencer would
* read if it moved on; it is below the row's 0.4 V, so the row fails with a figure. A reference
* that runs but never raises ready prints nothing and stops the bench with an error, because
* its output would sit inside the row and pass it falsely. The crossing is only measured once
* ready has reached half of vka, so that a dead reference leaves no failed measure behind.
let vref_dead = 0.4

* enable case, sinks must stay off and ready low until en rises
meas tran ready_pre max v(ready1) from=1u to=20u
meas tran bleed_pre max v(x1.load) from=1u to=20u
if ready_pre > half
  echo "ERROR: ready high while en is low"
  let failed = 1
end

let t_ready = -1
let ready_top = vecmax(v(ready1))
if ready_top > half
  meas tran t_ready when v(ready1)=$&half rise=1
end
if t_ready > 20.05u
  let vref_at_ready = -1
  meas tran vref_at_ready find v(vref1) at=$&t_ready
  let ready_delay_us = (t_ready - 20.05u) * 1e6
  print vref_at_ready ready_delay_us
else
  let vref_at_ready = v(vref1)[length(v(vref1)) - 1]
  if vref_at_ready < vref_dead
    echo "ready never rose after en; the reference is dead, its output at 1.2 ms follows"
    print vref_at_ready
  else
    echo "ERROR: ready never rose after en, with the reference running at $&vref_at_ready V"
    let failed = 1
  end
end

let t_ready = -1
let ready_top = vecmax(v(ready2))
if ready_top > half
  meas tran t_ready when v(ready2)=$&half rise=1
end
if t_ready > 0
  let vref_at_ready = -1
  meas tran vref_at_ready find v(vref2) at=$&t_ready
  let ready_delay_us = t_ready * 1e6
  print vref_at_ready ready_delay_us
else
  let vref_at_ready = v(vref2)[length(v(vref2)) - 1]
  if vref_at_ready < vref_dead
    echo "ready never rose after the 1 us vka ramp; the reference is dead, its output at 1.2 ms follows"
    print vref_at_ready
  else
    echo "ERROR: ready never rose after the 1 us vka ramp, with the reference running at $&vref_at_ready V"
    let failed = 1
  end
end

let t_ready = -1
let ready_top = vecmax(v(ready3))
if ready_top > half
  meas tran t_ready when v(ready3)=$&half rise=1
end
if t_ready > 0
  let vref_at_ready = -1
  meas tran vref_at_ready find v(vref3) at=$&t_ready
  let ready_delay_us = t_ready * 1e6
  print vref_at_ready ready_delay_us
else
  let vref_at_ready = v(vref3)[length(v(vref3)) - 1]
  if vref_at_ready < vref_dead
    echo "ready never rose after the 1 ms vka ramp; the reference is dead, its output at 1.2 ms follows"
    print vref_at_ready
  else
    echo "ERROR: ready never rose after the 1 ms vka ramp, with the reference running at $&vref_at_ready V"
    let failed = 1
  end
end

if failed > 0
  quit 1
end
quit 0
.endc
.end
