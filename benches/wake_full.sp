* witra wake_full: enable and wake with both rails at full load
.options method=gear reltol=1e-3
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/netlist/witra.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vin 1
vkasrc vka 0 {vka}

* TRIM CODE FROM THE SEARCH
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k

* CLOCK, RESET AND ENABLE
* 1.28 MHz bench clock with 5 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vka} 100n 5n 5n 385.6n 781.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 2u 0 2.01u {vka})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 10u 0 10.01u {vka})
ren en_s en 1k

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
* Full load from the start, as a resistor that draws 500 uA and 50 uA at the nominal rails,
* because a current source would pull an unpowered rail below ground.
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
rout1 vout_1v0 0 2k
cout5 vout_0v5 0 10n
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
