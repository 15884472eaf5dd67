* witra pd: power-down current from the input rail, sequencer in OFF with the clock running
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
vclk clk_s 0 pulse(0 {vka} 100n 5n 5n 385.6n 781.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 2u 0 2.01u {vka})
rrst rst_s rst_n 1k
ven en_s 0 0
ren en_s en 1k

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

* LOADS
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
cout5 vout_0v5 0 10n

.control
optran 1 1 1 0 0 0
save v(vout_1v0) v(vout_0v5) i(vsup) v(xdut.ref_en)
tran 250n 100u
meas tran ref_en_max max v(xdut.ref_en) from=5u to=100u
if ref_en_max > 0.1
  echo "ERROR: the sequencer left OFF during the power-down window"
  quit 1
end
* the starting point is the leakage-settled state of a long power-down
meas tran v1_off find v(vout_1v0) at=0
meas tran v5_off find v(vout_0v5) at=0
let iin = -i(vsup)
* 50 whole clock periods after the reset has settled
meas tran i_vin avg iin from=60.9375u to=99.9999u
echo "raw_i_vin = $&i_vin"
echo "raw_v1_off = $&v1_off"
echo "raw_v5_off = $&v5_off"
.endc
.end
