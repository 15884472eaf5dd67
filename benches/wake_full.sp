* witra wake_full: enable and wake with both rails at full load
.options method=gear reltol=1e-3
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/netlist/witra.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES, TRIM, CLOCK AND RESET
.include $ROOT/benches/macro.inc
vsup vsup 0 {vdd}
ven en_s 0 pwl(0 0 10u 0 10.01u {vka})

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
* Full load from the start, as a resistor that draws 500 uA and 50 uA at the nominal rails,
* because a current source would pull an unpowered rail below ground.
rout1 vout_1v0 0 2k
rout5 vout_0v5 0 10k

.control
optran 1 1 1 0 0 0
* The clock edges set the time steps. reltol stays at the default 1e-3 here, where a 30 us
* run took two thirds of the time it took at 1e-4.
save v(en) v(power_good) v(vout_1v0) v(vout_0v5) i(vsup)
tran 250n 260u

* WAKE
meas tran t_en when v(en)=$VKAHALF rise=1
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=1
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=1
let iin = -i(vsup)
meas tran iin_peak max iin from=10u to=250u
meas tran v1_end find v(vout_1v0) at=259.5u
meas tran v5_end find v(vout_0v5) at=259.5u

echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
echo "raw_iin_peak = $&iin_peak"
echo "raw_v1_end = $&v1_end"
echo "raw_v5_end = $&v5_end"
.endc
.end
