pgwin truth table, delay and supply current

* SUPPLIES
vka vka 0 {vka}
vcell vka_cell 0 {vka}
vss vss 0 0

* INPUTS
* above and over as the comparators drive them, through a standard-cell buffer
* each: 00, 10, 11, 10, 00 in 2 us steps
vabove above_src 0 pwl(0 0 2u 0 2.001u {vka} 8u {vka} 8.001u 0)
vover over_src 0 pwl(0 0 4u 0 4.001u {vka} 6u {vka} 6.001u 0)
rabove above_src above_r 1k
rover over_src over_r 1k
xabove above above_r vka vss sg13g2_buf_1
xover over over_r vka vss sg13g2_buf_1

* DEVICE AND LOAD
* the synchroniser input of the sequencer and its wire, the cell on its own
* supply source
xwin vka_cell vss above over pg pgwin
xload sense pg vka vss sg13g2_buf_1
cload pg 0 5f

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vka) v(above) v(over) v(pg) i(vcell)
tran 0.1n 10u
let half = v(vka)[0] / 2
let t_above = 0
let t_over = 0
let t_pg_on = 0
let t_pg_off = 0
meas tran t_above when v(above)=$&half rise=1
meas tran t_over when v(over)=$&half rise=1
meas tran t_pg_on when v(pg)=$&half rise=1
meas tran t_pg_off when v(pg)=$&half fall=1
meas tran pg_none max v(pg) from=0.5u to=1.9u
meas tran pg_above min v(pg) from=2.5u to=3.9u
meas tran pg_both max v(pg) from=4.5u to=5.9u
meas tran pg_again min v(pg) from=6.5u to=7.9u
meas tran pg_end max v(pg) from=8.5u to=10u
if t_pg_on < 2u or t_pg_off < 4u
  echo "ERROR: pg did not switch"
  quit 1
end
if pg_none > 0.1 * half or pg_above < 1.9 * half or pg_both > 0.1 * half or pg_again < 1.9 * half or pg_end > 0.1 * half
  echo "ERROR: pg is not above and not over"
  quit 1
end

meas tran i_none avg i(vcell) from=1u to=1.9u
meas tran i_above avg i(vcell) from=3u to=3.9u
meas tran i_both avg i(vcell) from=5u to=5.9u
let istatic_pa = -1e12 * min(i_none, min(i_above, i_both))
let delay_on_ns = 1e9 * (t_pg_on - t_above)
let delay_off_ns = 1e9 * (t_pg_off - t_over)
print pg_none pg_above pg_both pg_again pg_end
print delay_on_ns delay_off_ns istatic_pa
.endc
.end
