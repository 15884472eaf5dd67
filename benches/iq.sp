* witra iq: quiescent current after wake, no load
.options method=gear reltol=1e-3
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES, TRIM, CLOCK AND RESET
* The sequencer gets its own keep-alive source, so its current is read apart.
.include $ROOT/benches/macro.inc
vsup vsup 0 {vdd}
vkalogic vka vka_logic 0
ven en_s 0 pwl(0 0 5u 0 5.01u {vka})

* MACRO
xcore vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 witra_core
xseq vka_logic 0 clk rst_n en ready vin_ok pg_1v0 pg_0v5 ref_en en_1v0 en_0v5 power_good witra_seq
cpg power_good 0 5f

* FLOP CLOCK CURRENT
* The co-simulated sequencer draws no clock current, and its standard-cell
* netlist stops this deck with 'timestep too small'. One flop of the kit, on
* the bench clock and its own supply source, stands in for each flop of the
* synthesised netlist. D and RESET_B are held high, as the flops sit in ON.
vkaflop vka_flop 0 {vka}
xflop q_flop clk vka_flop vka_flop vka_flop 0 sg13g2_dfrbpq_1
cq_flop q_flop 0 3f

.control
optran 1 1 1 0 0 0
save v(power_good) v(vout_1v0) v(vout_0v5) v(q_flop) i(vsup) i(vkasrc) i(vkalogic) i(vkaflop)
tran 250n 560u
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_end find v(vout_1v0) at=560u
meas tran v5_end find v(vout_0v5) at=560u
let iin = -i(vsup)
let ika_all = -i(vkasrc)
let ika_logic = i(vkalogic)
* 50 whole clock periods, long after power_good, once a light-load overshoot has bled off
meas tran i_vin avg iin from=520.0000u to=559.0625u
meas tran i_vka_all avg ika_all from=520.0000u to=559.0625u
meas tran i_vka_logic avg ika_logic from=520.0000u to=559.0625u
meas tran i_vka_flop avg i(vkaflop) from=520.0000u to=559.0625u
meas tran q_flop_low min v(q_flop) from=520.0000u to=559.0625u
if q_flop_low < $VKAHALF
  echo "ERROR: the stand-in flop lost its state, Q at $&q_flop_low V"
  quit 1
end
if t_pg > 510u
  echo "ERROR: power_good rose too late for the averaging window"
  quit 1
end
* A rail still drifting is still coming off an overshoot with its pass device off, so the
* reading would leave out its bleed and divider current.
meas tran v1_start find v(vout_1v0) at=520u
meas tran v5_start find v(vout_0v5) at=520u
let drift = max(abs(v1_end - v1_start), abs(v5_end - v5_start))
if drift > 0.5m
  echo "ERROR: a rail drifts by $&drift V in the averaging window"
  quit 1
end
if v1_end < 0.9 | v1_end > 1.1 | v5_end < 0.45 | v5_end > 0.55
  echo "ERROR: a rail is out of range in the averaging window, $&v1_end V and $&v5_end V"
  quit 1
end
let i_vka_analog = i_vka_all - i_vka_logic
echo "raw_t_pg = $&t_pg"
echo "raw_i_vin = $&i_vin"
echo "raw_i_vka_analog = $&i_vka_analog"
echo "raw_i_vka_logic = $&i_vka_logic"
let i_flop = -i_vka_flop
echo "raw_i_flop = $&i_flop"
.endc
.end
