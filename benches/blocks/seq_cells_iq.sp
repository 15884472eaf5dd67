witra_seq standard cells: wake on a fast clock, then iq on the bench clock
.options method=gear reltol=1e-3 rshunt=1e12

* SUPPLY
* The logic has its own ammeter, so its current is read apart from the source.
vkasrc vka 0 {vka}
vkalogic vka vka_logic 0

* CLOCK
* 80 periods at 20 MHz walk the sequencer to ON, then the 1.28 MHz bench clock
* starts at 4.1 us. Two pulse sources in series give both with plain edges.
vfast clk_fast 0 pulse(0 {vka} 10n 2n 2n 23n 50n 80)
vslow clk_s clk_fast pulse(0 {vka} 4.1u 2n 2n 388.6n 781.25n)
rclk clk_s clk 1k

* RESET AND INPUTS
vrst rst_s 0 pwl(0 0 0.2u 0 0.202u {vka})
rrst rst_s rst_n 1k
vhigh high_s 0 {vka}
ren high_s en 1k
rready high_s ready 1k
rvin_ok high_s vin_ok 1k
rpg1 high_s pg_1v0 1k
rpg2 high_s pg_0v5 1k
rov1 over_1v0 0 1k
rov2 over_0v5 0 1k

* DEVICE AND LOAD
xseq vka_logic 0 clk rst_n en ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 ref_en en_1v0 en_0v5 power_good witra_seq
cload_ref ref_en 0 10f
cload_1v0 en_1v0 0 10f
cload_0v5 en_0v5 0 10f
cload_pg power_good 0 10f

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(clk) v(vka_logic) v(power_good) i(vkalogic)
tran 1n 12u
let vhalf = 0.5 * v(vka_logic)[0]
let t_pg = 1
let pg_low = 0
meas tran t_pg when v(power_good)=$&vhalf rise=1
* nine whole bench-clock periods in ON
meas tran pg_low min v(power_good) from=4.88125u to=11.9125u
meas tran iq_logic avg i(vkalogic) from=4.88125u to=11.9125u
if t_pg > 4u or pg_low < vhalf
  echo "ERROR: power_good is not high through the averaging window"
  quit 1
end
print t_pg pg_low
let seq_iq_ua = 1e6 * iq_logic
print seq_iq_ua
.endc
.end
