* witra cycle: enable, wake at light load, load steps on both rails, power-down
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
ven en_s 0 pwl(0 0 10u 0 10.01u {vka} 400u {vka} 400.01u 0)

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
* 0 to 500 uA and 0 to 50 uA in 100 ns at 200 us, back at 300 us
iout1 vout_1v0 0 pwl(0 0 200u 0 200.1u 500u 300u 500u 300.1u 0)
iout5 vout_0v5 0 pwl(0 0 200u 0 200.1u 50u 300u 50u 300.1u 0)

.control
optran 1 1 1 0 0 0
* The clock edges set the time steps. reltol stays at the default 1e-3 here, where a 30 us
* run took two thirds of the time it took at 1e-4.
save v(en) v(power_good) v(vout_1v0) v(vout_0v5) i(vsup) i(vkasrc) v(xdut.ref_en) v(xdut.pg_1v0) v(xdut.pg_0v5) v(xdut.ready)
tran 250n 415u

* WAKE
meas tran t_en when v(en)=$VKAHALF rise=1
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=1
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=1
let iin = -i(vsup)
meas tran iin_peak max iin from=10u to=199u

* PEAKS
* each rail's highest from enable to the load step, and after the load release
meas tran v1_peak_wake max v(vout_1v0) from=10u to=200u
meas tran v5_peak_wake max v(vout_0v5) from=10u to=200u
meas tran v1_peak_release max v(vout_1v0) from=300u to=400u
meas tran v5_peak_release max v(vout_0v5) from=300u to=400u

* SETTLED READINGS
* light load just before the step, then 100 us after each load edge
meas tran v1_light find v(vout_1v0) at=199.5u
meas tran v5_light find v(vout_0v5) at=199.5u
meas tran v1_full find v(vout_1v0) at=299.5u
meas tran v5_full find v(vout_0v5) at=299.5u
meas tran v1_back find v(vout_1v0) at=399.5u
meas tran v5_back find v(vout_0v5) at=399.5u

* OFF AND POWER-DOWN
let ika = -i(vkasrc)
meas tran ika_off avg ika from=3u to=9u
meas tran t_ref_off when v(xdut.ref_en)=$VKAHALF fall=last
meas tran t_pg1_low when v(xdut.pg_1v0)=$VKAHALF fall=last
meas tran t_pg5_low when v(xdut.pg_0v5)=$VKAHALF fall=last
meas tran pg_after_off max v(power_good) from=408u to=415u

* POWER_GOOD IN ON
* from its first rise until en falls, through both load edges
let t_on = t_pg + 0.5u
meas tran pg_on_min min v(power_good) from=$&t_on to=401u
let pg_on_frac = pg_on_min / (2 * $VKAHALF)

echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
echo "raw_iin_peak = $&iin_peak"
echo "raw_v1_light = $&v1_light"
echo "raw_v5_light = $&v5_light"
echo "raw_v1_full = $&v1_full"
echo "raw_v5_full = $&v5_full"
echo "raw_v1_back = $&v1_back"
echo "raw_v5_back = $&v5_back"
echo "raw_ika_off = $&ika_off"
echo "raw_t_ref_off = $&t_ref_off"
echo "raw_t_pg1_low = $&t_pg1_low"
echo "raw_t_pg5_low = $&t_pg5_low"
echo "raw_pg_after_off = $&pg_after_off"
echo "raw_pg_on_frac = $&pg_on_frac"
echo "raw_v1_peak_wake = $&v1_peak_wake"
echo "raw_v5_peak_wake = $&v5_peak_wake"
echo "raw_v1_peak_release = $&v1_peak_release"
echo "raw_v5_peak_release = $&v5_peak_release"
.endc
.end
