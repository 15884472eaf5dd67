uvlo lockout trips, tap range and supply current

* SUPPLIES AND BIAS
vka vka 0 {vka}
vss vss 0 0
iib ib 0 0.1u

* INPUT RAIL
* up to 1.5 V, a slow triangle to 1.9 V and back for the trips, then 2.0 V and
* 3.3 V for the string current, and power-down at 3.3 V from 720 us
vsup sup 0 pwl(0 0 20u 0 40u 1.5 340u 1.9 640u 1.5 645u 2.0 680u 2.0 685u 3.3 780u 3.3)
rsup sup vin 1

* ENABLE
* ref_en from a standard-cell buffer, shifted to vin as the macro does
vref_en ref_en_src 0 pwl(0 {vka} 720u {vka} 720.01u 0)
rref_en ref_en_src ref_en_r 1k
xref_en ref_en ref_en_r vka vss sg13g2_buf_1
xls vka vin vss ref_en en_h en_hb lvlshift

* 95 % TAP
* seen through the string of the reference
vtap vtap_src 0 0.475
rtap vtap_src vtap 250k

* DEVICE AND LOAD
xuvlo vin vss en_hb tap uvlo
xcmp vka vss tap vtap vin_ok ref_en ib pgcmp
xload sense vin_ok vka vss sg13g2_buf_1

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vka) v(vin) v(tap) v(vin_ok) v(en_hb) v(ref_en) i(vsup)
tran 20n 780u
let t_rise = 0
let t_fall = 0
let t_off = 0
let half = v(vka)[0] / 2
meas tran t_rise when v(vin_ok)=$&half rise=1 from=40u to=340u
meas tran t_fall when v(vin_ok)=$&half fall=1 from=340u to=640u
meas tran t_off when v(vin_ok)=$&half fall=1 from=720u to=780u
if t_rise < 40u or t_fall < 340u or t_off < 720u
  echo "ERROR: vin_ok did not switch"
  quit 1
end

meas tran vin_rise find v(vin) at=t_rise
meas tran vin_fall find v(vin) at=t_fall
meas tran ok_early max v(vin_ok) from=20u to=40u
meas tran tap_max max v(tap) from=690u to=720u
meas tran tap_off max v(tap) from=760u to=780u
meas tran i_2v0 avg i(vsup) from=660u to=680u
meas tran i_3v3 avg i(vsup) from=700u to=720u
meas tran i_off avg i(vsup) from=760u to=780u
if ok_early > half
  echo "ERROR: vin_ok high below the rising trip"
  quit 1
end

let hysteresis_mv = 1e3 * (vin_rise - vin_fall)
let delay_off_us = 1e6 * (t_off - 720u)
let string_2v0_ua = -1e6 * i_2v0
let string_3v3_ua = -1e6 * i_3v3
let ipd_na = -1e9 * i_off
print vin_rise vin_fall hysteresis_mv
print tap_max tap_off delay_off_us
print string_2v0_ua string_3v3_ua ipd_na
.endc
.end
