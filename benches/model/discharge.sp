* witra model: discharge sink and bleed currents at the 0.5 V rail
* v_low and v_high are the rail's voltages where the sink clears and where the rail peaks in
* sequenced.sp, so the model interpolates over exactly the range in which the sink is on.
.options method=gear reltol=1e-4

* GATE
* The comparator's output stage pulls the gate to vka.
vkasrc vka 0 {vka}
rgate vka on 1k

* SINKS
vlow rail_low 0 {v_low}
vhigh rail_high 0 {v_high}
xdis_low rail_low 0 on discharge
xdis_high rail_high 0 on discharge

* BLEED
* pass_0v5 disabled, with its gate pulled to vin as the loop holds it after the peak. The fall
* after the discharge clears is the loop's recovery, so sequenced.sp cannot give the bleed.
vin vin 0 {vdd}
ven_h en_h 0 0
vbleed rail_bleed 0 {v_low}
xbleed vin 0 gate_bleed rail_bleed en_h ib_bleed tap_bleed pass_0v5
rib ib_bleed 0 10meg

.control
op
let i_low = -i(vlow)
let i_high = -i(vhigh)
let i_bleed = -i(vbleed)
if i_low < 1e-7 | i_high < i_low
  echo "ERROR: sink current out of range, $&i_low A and $&i_high A"
  quit 1
end
if i_bleed < 1e-8 | i_bleed > i_low
  echo "ERROR: bleed current out of range, $&i_bleed A"
  quit 1
end
echo "raw_dis_v_low = $&v(rail_low)"
echo "raw_dis_v_high = $&v(rail_high)"
echo "raw_dis_i_low = $&i_low"
echo "raw_dis_i_high = $&i_high"
echo "raw_bleed_i_low = $&i_bleed"
.endc
.end
