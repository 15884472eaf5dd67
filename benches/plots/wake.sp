* witra plot wake: the cycle bench's enable and light-load wake, with its waveforms written out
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
iout1 vout_1v0 0 pwl(0 0 200u 0 200.1u 500u 300u 500u 300.1u 0)
iout5 vout_0v5 0 pwl(0 0 200u 0 200.1u 50u 300u 50u 300.1u 0)

.control
optran 1 1 1 0 0 0
* The cycle bench's own steps and tolerance, stopped before its load step at 200 us, so the
* waveform up to there is the one that the cycle bench judges.
save v(en) v(power_good) v(vout_1v0) v(vout_0v5) i(vsup) i(vkasrc) v(xdut.ref_en) v(xdut.pg_1v0) v(xdut.pg_0v5) v(xdut.ready)
tran 250n 190u

* WAKE
meas tran t_en when v(en)=$VKAHALF rise=1
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=1
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=1
let iin = -i(vsup)
meas tran iin_peak max iin from=10u to=189u
echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
echo "raw_iin_peak = $&iin_peak"

* WAVEFORMS
let ika = -i(vkasrc)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(xdut.ref_en) v(power_good) v(vout_1v0) v(vout_0v5) iin ika
.endc
.end
