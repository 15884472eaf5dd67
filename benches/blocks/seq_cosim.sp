witra_seq co-simulation, wake and shutdown

* SUPPLIES
vka vka 0 {vka}
vss vss 0 0

* STIMULUS
* 1.28 MHz clock, reset released at 2 us, en from 5 us to 200 us, vin_ok low
* from 100 us to 104 us
vclk clk_src 0 pulse(0 {vka} 0 2n 2n 388.6n 781.25n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vka})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5u 0 5.002u {vka} 200u {vka} 200.002u 0)
ren en_src en 1k
vvin_ok vin_ok_src 0 pwl(0 {vka} 100u {vka} 100.002u 0 104u 0 104.002u {vka})
rvin_ok vin_ok_src vin_ok 1k

* ANALOG STAND-INS
* ready and the comparators follow their enables through RC delays (tau 20,
* 30 and 10 us) and a buffer, so the wake runs through every state.
rready ref_en ready_rc 1meg
cready ready_rc 0 20p
xready ready ready_rc vka vss sg13g2_buf_1
rpg1 en_1v0 pg1_rc 1meg
cpg1 pg1_rc 0 30p
xpg1 pg_1v0 pg1_rc vka vss sg13g2_buf_1
rpg2 en_0v5 pg2_rc 1meg
cpg2 pg2_rc 0 10p
xpg2 pg_0v5 pg2_rc vka vss sg13g2_buf_1
rov1 over_1v0 0 1k
rov2 over_0v5 0 1k

* DEVICE AND LOAD
xseq vka vss clk rst_n en ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 ref_en en_1v0 en_0v5 power_good witra_seq
cload_ref ref_en 0 10f
cload_1v0 en_1v0 0 10f
cload_0v5 en_0v5 0 10f
cload_pg power_good 0 10f

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vka) v(en) v(rst_n) v(vin_ok) v(ready) v(pg_1v0) v(pg_0v5) v(ref_en) v(en_1v0) v(en_0v5) v(power_good) i(vka)
op
if v(ref_en) > 0.1 * v(vka) or v(power_good) > 0.1 * v(vka)
  echo "ERROR: sequencer outputs not low in reset at the operating point"
  quit 1
end

tran 2n 210u 0 10n
let half = v(vka)[0] / 2
let t_en = 0
let t_ref = 0
let t_1v0 = 0
let t_0v5 = 0
let t_pg = 0
let t_drop_pg = 0
let t_drop_0v5 = 0
let t_drop_1v0 = 0
let t_pg_again = 0
let t_pg_off = 0
let t_0v5_off = 0
let t_1v0_off = 0
let t_ref_off = 0
let ref_low = 0
meas tran t_en when v(en)=$&half rise=1
meas tran t_ref when v(ref_en)=$&half rise=1
meas tran t_1v0 when v(en_1v0)=$&half rise=1
meas tran t_0v5 when v(en_0v5)=$&half rise=1
meas tran t_pg when v(power_good)=$&half rise=1
meas tran t_drop_pg when v(power_good)=$&half fall=1
meas tran t_drop_0v5 when v(en_0v5)=$&half fall=1
meas tran t_drop_1v0 when v(en_1v0)=$&half fall=1
meas tran t_pg_again when v(power_good)=$&half rise=2
meas tran ref_low min v(ref_en) from=50u to=199u
meas tran t_pg_off when v(power_good)=$&half fall=2
meas tran t_0v5_off when v(en_0v5)=$&half fall=2
meas tran t_1v0_off when v(en_1v0)=$&half fall=2
meas tran t_ref_off when v(ref_en)=$&half fall=1
if t_ref <= t_en or t_1v0 <= t_ref or t_0v5 <= t_1v0 or t_pg <= t_0v5 or t_pg >= 100u
  echo "ERROR: wake sequence out of order or incomplete"
  quit 1
end

* DROP ON vin_ok
if t_drop_pg < 100u or t_drop_0v5 <= t_drop_pg or t_drop_1v0 <= t_drop_0v5 or ref_low < half
  echo "ERROR: drop on vin_ok out of order or incomplete"
  quit 1
end
if t_pg_again <= 104u or t_pg_again >= 200u
  echo "ERROR: no second wake after vin_ok returned"
  quit 1
end

* SHUTDOWN ON en
if t_pg_off < 200u or t_0v5_off <= t_pg_off or t_1v0_off <= t_0v5_off or t_ref_off <= t_1v0_off
  echo "ERROR: shutdown sequence out of order or incomplete"
  quit 1
end

let power_good_us = 1e6 * (t_pg - t_en)
let ref_en_us = 1e6 * (t_ref - t_en)
let en_1v0_us = 1e6 * (t_1v0 - t_en)
let en_0v5_us = 1e6 * (t_0v5 - t_en)
let drop_pg_us = 1e6 * (t_drop_pg - 100u)
let drop_us = 1e6 * (t_drop_1v0 - 100u)
let rewake_us = 1e6 * (t_pg_again - 104u)
let shutdown_us = 1e6 * (t_ref_off - 200u)
print ref_en_us en_1v0_us en_0v5_us power_good_us
print drop_pg_us drop_us rewake_us shutdown_us
.endc
.end
