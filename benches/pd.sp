* witra pd: power-down current from the input rail, sequencer in OFF with the clock running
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
ven en_s 0 0

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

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
