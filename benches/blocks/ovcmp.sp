ovcmp trip points, hysteresis, delay and supply current
.options method=gear reltol=1e-4

* SUPPLIES AND BIAS
vka vka 0 {vka}
vss vss 0 0
iib ib 0 0.1u

* INPUTS
* inn is vhi (vref + 2.5 %) from the buffered top of the string, inp a slow
* triangle through the divider midpoint impedance, then two 30 mV steps for
* the delay. The trips are read at the sources, because the pair kicks inn
* and inp through their resistors by 1 to 2 mV as it switches.
.param vref_nom=0.5
vhi hi 0 {1.025*vref_nom}
rhi hi inn 50k
vfb fb 0 pwl(0 0.495 20u 0.495 320u 0.535 620u 0.495 650u 0.50 700u 0.50 700.01u 0.53 760u 0.53 760.01u 0.50 780u 0.50 780.01u 0.53 840u 0.53)
rfb fb inp 250k
ven en_src 0 pwl(0 {vka} 810u {vka} 810.01u 0)
ren en_src en 10k

* DEVICE AND LOAD
xcmp vka vss inp inn out en ib ovcmp
xload sense out vka vss sg13g2_buf_1

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vka) v(hi) v(fb) v(inp) v(inn) v(out) v(ib) i(vka)
op
let vib = v(ib)
if vib < 0.4 or vib > v(vka) - 0.05
  echo "ERROR: comparator bias out of range at the operating point, v(ib) = $&vib"
  quit 1
end

tran 20n 840u
let t_rise = 0
let t_fall = 0
let t_step_up = 0
let t_step_down = 0
let t_off = 0
let half = v(vka)[0] / 2
meas tran t_rise when v(out)=$&half rise=1 from=20u to=330u
meas tran t_fall when v(out)=$&half fall=1 from=330u to=640u
meas tran t_step_up when v(out)=$&half rise=1 from=700u to=760u
meas tran t_step_down when v(out)=$&half fall=1 from=760u to=780u
meas tran t_off when v(out)=$&half fall=1 from=810u to=840u
meas tran iq_high avg i(vka) from=740u to=760u
meas tran iq_low avg i(vka) from=680u to=700u
if t_rise < 20u or t_fall < 330u or t_step_up < 700u or t_step_down < 760u or t_off < 810u
  echo "ERROR: comparator did not switch"
  quit 1
end

meas tran vinp_rise find v(fb) at=t_rise
meas tran vinn_rise find v(hi) at=t_rise
meas tran vinp_fall find v(fb) at=t_fall
meas tran vinn_fall find v(hi) at=t_fall
let trip_rise_pct = 100 * (vinp_rise - vinn_rise) / vinn_rise
let trip_fall_pct = 100 * (vinp_fall - vinn_fall) / vinn_fall
let hysteresis_pct = trip_rise_pct - trip_fall_pct
let vref_nom = v(hi)[0] / 1.025
let over_rise_pct = 100 * (vinp_rise / vref_nom - 1)
let over_clear_pct = 100 * (vinp_fall / vref_nom - 1)
let delay_rise_us = (t_step_up - 700u) * 1e6
let delay_fall_us = (t_step_down - 760u) * 1e6
let disable_us = (t_off - 810u) * 1e6
let iq_ua = -1e6 * min(iq_high, iq_low)
let iq_high_ua = -1e6 * iq_high
let iq_low_ua = -1e6 * iq_low
print trip_rise_pct trip_fall_pct hysteresis_pct
print over_rise_pct over_clear_pct
print delay_rise_us delay_fall_us disable_us
print iq_ua iq_high_ua iq_low_ua
.endc
.end
