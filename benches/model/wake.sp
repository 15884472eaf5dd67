* witra model: whole macro with witra_seq from enable to power_good, transistors
.options method=gear reltol=1e-3
.include $ROOT/netlist/ldo_1v0.sp
.include $ROOT/netlist/ldo_0v5.sp
.include $ROOT/netlist/witra_core.sp
.include $ROOT/netlist/witra.sp
.include $STDCELLS
.include $SEQ_NETLIST

* SUPPLIES, TRIM, CLOCK AND RESET
* as in the cycle bench, so that both see the same clock phase at enable
.include $ROOT/benches/macro.inc
vsup vsup 0 {vdd}
ven en_s 0 pwl(0 0 10u 0 10.01u {vka})

* MACRO
xdut vin vka 0 vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good witra
cpg power_good 0 5f

.control
optran 1 1 1 0 0 0
save v(en) v(power_good) v(vout_1v0) v(vout_0v5)

* The run halts at power_good and then goes on for 20 us only, because every clock cycle
* costs about 1.7 s. 450 us is the limit for a wake that never ends, long enough for a slowed
* wake to still give a figure.
stop when v(power_good) > $VKAHALF
tran 250n 450u
let t_stop = time[length(time) - 1]
delete all
let t_end = t_stop + 20u
if t_end < 450u
  stop when time > $&t_end
  resume
end

let t_en = -1
let t_pg = -1
let v1_pg = -1
let v5_pg = -1
meas tran t_en when v(en)=$VKAHALF rise=1
meas tran t_pg when v(power_good)=$VKAHALF rise=1
meas tran v1_pg find v(vout_1v0) when v(power_good)=$VKAHALF rise=1
meas tran v5_pg find v(vout_0v5) when v(power_good)=$VKAHALF rise=1
echo "raw_t_en = $&t_en"
echo "raw_t_pg = $&t_pg"
echo "raw_v1_pg = $&v1_pg"
echo "raw_v5_pg = $&v5_pg"
.endc
.end
