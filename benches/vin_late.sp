* witra vin_late: enable first, then the input rail ramps up
.options method=gear reltol=1e-4
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/netlist/witra.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES, TRIM, CLOCK AND RESET
* vka is up from the start and en rises at 5 us; vin ramps from 0 to the corner's own value
* between 20 and 120 us.
.include $ROOT/benches/macro.inc
vsup vsup 0 pwl(0 0 20u 0 120u {vdd})
ven en_s 0 pwl(0 0 5u 0 5.01u {vka})

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
* light load, as a resistor, because a current source would pull an unpowered rail below ground
rout1 vout_1v0 0 100k
rout5 vout_0v5 0 1meg

.control
optran 1 1 1 0 0 0
* reltol stays at 1e-4 here. At 1e-3 the tt run stopped with 'timestep too small' at node vin as
* the 0.5 V rail finished its ramp on the freshly risen input rail.
save v(en) v(vin) v(power_good) v(vout_1v0) v(vout_0v5) i(vsup)
tran 250n 380u

meas tran t_en when v(en)=$VKAHALF rise=1
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=1
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=1
meas tran v1_max max v(vout_1v0) from=0 to=380u
meas tran v5_max max v(vout_0v5) from=0 to=380u
meas tran v1_min_after min v(vout_1v0) from=$&t_pg to=380u
meas tran v5_min_after min v(vout_0v5) from=$&t_pg to=380u
let iin = -i(vsup)
meas tran iin_peak max iin from=20u to=380u

echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
echo "raw_v1_max = $&v1_max"
echo "raw_v5_max = $&v5_max"
echo "raw_v1_min_after = $&v1_min_after"
echo "raw_v5_min_after = $&v5_min_after"
echo "raw_iin_peak = $&iin_peak"
.endc
.end
