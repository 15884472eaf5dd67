lvlshift edges, delays and static current

* SUPPLIES
vin vin 0 {vdd}
vka vka 0 {vka}
vss vss 0 0

* INPUT
* vka logic from a standard-cell buffer, as the sequencer drives it
vdrive drive 0 pwl(0 0 2u 0 2.001u {vka} 6u {vka} 6.001u 0)
rdrive drive drive_r 1k
xdrive in drive_r vka vss sg13g2_buf_1

* DEVICE AND LOAD
* Each output carries an hv inverter and the wire to the enabled cell.
xls vka vin vss in out outb lvlshift
xmp_l1 l1 out vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmn_l1 l1 out vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmp_l2 l2 outb vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmn_l2 l2 outb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
cload_out out 0 20f
cload_outb outb 0 20f

* INPUT RAIL BEFORE KEEP-ALIVE
* Two more shifters with vka absent see their input rail come up in 100 ns
* and in 8 us. Both must settle to out low and draw no current.
vin_fast vin_fast 0 pwl(0 0 0.5u 0 0.6u {vdd})
vin_slow vin_slow 0 pwl(0 0 0.5u 0 8.5u {vdd})
xls_fast vss vin_fast vss vss out_fast outb_fast lvlshift
xls_slow vss vin_slow vss vss out_slow outb_slow lvlshift
cload_fast out_fast 0 20f
cload_fastb outb_fast 0 20f
cload_slow out_slow 0 20f
cload_slowb outb_slow 0 20f

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(in) v(out) v(outb) v(vin) v(vka) i(vin) i(vka) v(out_fast) v(outb_fast) v(out_slow) v(outb_slow) i(vin_fast) i(vin_slow)
op
if v(out) > 0.1 * v(vin) or v(outb) < 0.9 * v(vin)
  echo "ERROR: level shifter not in its reset state at the operating point"
  quit 1
end

tran 0.1n 10u
let t_in_rise = 0
let t_in_fall = 0
let t_out_rise = 0
let t_out_fall = 0
let t_outb_fall = 0
let t_outb_rise = 0
let ka_half = v(vka)[0] / 2
let in_half = v(vin)[0] / 2
meas tran t_in_rise when v(in)=$&ka_half rise=1
meas tran t_in_fall when v(in)=$&ka_half fall=1
meas tran t_out_rise when v(out)=$&in_half rise=1
meas tran t_out_fall when v(out)=$&in_half fall=1
meas tran t_outb_fall when v(outb)=$&in_half fall=1
meas tran t_outb_rise when v(outb)=$&in_half rise=1
if t_in_rise = 0 or t_in_fall = 0 or t_out_rise = 0 or t_out_fall = 0 or t_outb_rise = 0 or t_outb_fall = 0
  echo "ERROR: level shifter did not flip"
  quit 1
end

meas tran out_high find v(out) at=5.5u
meas tran outb_low find v(outb) at=5.5u
meas tran out_low find v(out) at=9.5u
meas tran outb_high find v(outb) at=9.5u
meas tran ivin_high avg i(vin) from=4u to=5.5u
meas tran ivin_low avg i(vin) from=8u to=9.5u
meas tran ivka_high avg i(vka) from=4u to=5.5u
meas tran ivka_low avg i(vka) from=8u to=9.5u

meas tran out_fast_max max v(out_fast) from=9u to=10u
meas tran outb_fast_min min v(outb_fast) from=9u to=10u
meas tran out_slow_max max v(out_slow) from=9u to=10u
meas tran outb_slow_min min v(outb_slow) from=9u to=10u
meas tran ivin_fast avg i(vin_fast) from=9u to=10u
meas tran ivin_slow avg i(vin_slow) from=9u to=10u
if out_fast_max > 0.1 * v(vin)[0] or out_slow_max > 0.1 * v(vin)[0] or outb_fast_min < 0.9 * v(vin)[0] or outb_slow_min < 0.9 * v(vin)[0]
  echo "ERROR: a shifter without vka did not settle to out low, $&out_fast_max V and $&out_slow_max V"
  quit 1
end

let delay_rise_ns = 1e9 * (t_out_rise - t_in_rise)
let delay_fall_ns = 1e9 * (t_out_fall - t_in_fall)
let delay_outb_ns = 1e9 * max(t_outb_fall - t_in_rise, t_outb_rise - t_in_fall)
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let istatic_na = -1e9 * min(ivin_high, ivin_low)
let istatic_vka_na = -1e9 * min(ivka_high, ivka_low)
let istatic_cold_na = -1e9 * min(ivin_fast, ivin_slow)
let swing_pct = 100 * min(out_high - out_low, outb_high - outb_low) / v(vin)[0]
print delay_ns delay_rise_ns delay_fall_ns delay_outb_ns
print istatic_na istatic_vka_na swing_pct
print out_fast_max out_slow_max istatic_cold_na
.endc
.end
