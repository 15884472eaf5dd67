* witra repower: wake, then en low for 3 us in ON with both outputs still charged
* cshunt: 1 fF from every node to ground, under every wire estimate, for ngspice's timestep
* control and its transient fallback for an operating point (doc/notes/bench-convergence.md)
.options method=gear reltol=1e-3 cshunt=1e-15
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/netlist/witra.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES, TRIM, CLOCK AND RESET
.include $ROOT/benches/macro.inc
vsup vsup 0 {vdd}
ven en_s 0 pwl(0 0 10u 0 10.01u {vka} 210u {vka} 210.01u 0 213u 0 213.01u {vka})

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
rout1 vout_1v0 0 100k
rout5 vout_0v5 0 1meg

.control
optran 1 1 1 0 0 0
save v(en) v(power_good) v(vout_1v0) v(vout_0v5)
tran 250n 420u

* FIRST WAKE, THEN THE SECOND ONE
meas tran t_pg_first when v(power_good)=$VKAHALF rise=1
meas tran t_off when v(en)=$VKAHALF fall=1
meas tran t_en when v(en)=$VKAHALF rise=2
meas tran t_pg when v(power_good)=$VKAHALF rise=2
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=2
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=2
meas tran v1_max max v(vout_1v0) from=$&t_off to=420u
meas tran v5_max max v(vout_0v5) from=$&t_off to=420u
meas tran v1_min_after min v(vout_1v0) from=$&t_pg to=420u
meas tran v5_min_after min v(vout_0v5) from=$&t_pg to=420u
if t_pg_first > t_off
  echo "ERROR: the first wake had not reached power_good when en fell"
  quit 1
end

echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
echo "raw_v1_max = $&v1_max"
echo "raw_v5_max = $&v5_max"
echo "raw_v1_min_after = $&v1_min_after"
echo "raw_v5_min_after = $&v5_min_after"
.endc
.end
