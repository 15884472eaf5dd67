1.0 V rail discharge trip levels against the loop's own regulation point
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND BIAS
vsup vin 0 {vdd}
vka vka 0 {vka}
vss vss 0 0
ib_dc ib_dc 0 0.1u
ven en_src 0 {vka}
ren en_src en 10k

* REFERENCE AND SINK STAND-INS
* vref through the impedance of the string at its node. The OTA's sinks follow an rhigh string
* held at 0.5 V, as in the macro, and the pass bias sink cannot pull its pin below vss.
.param vr=0.5
vvref vref_src 0 {vr}
rvref vref_src vref 100k
vstr str 0 0.5
xrstr str str_sense 0 rhigh w=0.5u l=1546u
vstr_sense str_sense 0 0
.param istr_tt = 99.87n
fota ib_ota 0 vstr_sense {1u / istr_tt}
bpass ib_pass vss i = 0.5u * i(vstr_sense) / istr_tt * (1 - exp(-max(v(ib_pass), 0) / 0.05))
bpass_off ib_off vss i = 0.5u * (1 - exp(-max(v(ib_off), 0) / 0.05))
bbleed vreg vss i = 4u * i(vstr_sense) / istr_tt * (1 - exp(-max(v(vreg), 0) / 0.05))

* REGULATING RAIL
* The enabled 1.0 V rail at its lightest load gives the regulation point of this sample, with
* the OTA's and the divider's own mismatch.
xota vin vss vfb vref gate en_hv ib_ota ss ota
xss vin vss en_hv ss vfb softstart side=76
xpass_reg vin vss gate vreg en_hv ib_pass tap_reg pass_1v0
xdiv vreg vfb vss div
ven_hv en_hv 0 {vdd}
cib_ota ib_ota vss 3f
cgate gate vss 3f
cvfb vfb vss 10f
creg vreg vss 100n

* SWEPT RAIL
* A slow ramp up through the set level and down through the release, at the rate the bleed and
* the dividers alone move the rail (5 uA on 100 nF), with fast steps between. The levels are read
* at the source. The ramps reach from +0.3 to +2.2 % and from +1.6 to -0.5 % of the target:
* with the narrower +0.5 to +1.7 % and +1.1 to +0.3 % four samples of thirty at ss and ff set
* or released outside them and gave no figure.
.param rate=50
.param vt={2 * vr}
.param t_a=20u t_b={t_a + 0.019 * vt / rate} t_c={t_b + 10u} t_d={t_c + 20u}
.param t_e={t_d} t_f={t_e + 0.021 * vt / rate}
vrail rail_src 0 pwl(0 {0.99 * vt} 10u {0.99 * vt} {t_a} {1.003 * vt} {t_b} {1.022 * vt}
+ {t_c} {1.022 * vt} {t_d} {1.016 * vt} {t_f} {0.995 * vt})
rrail rail_src rail 1
crail rail vss 100n
.csparam vt={vt} half={vka / 2} t_a={t_a} t_b={t_b} t_c={t_c} t_d={t_d} t_e={t_e} t_f={t_f}

* DISCHARGE
* the swept rail's own pass cell is disabled, so only its sense divider loads the tap
xpass vin vss gate_off rail vss ib_off tap pass_1v0
xdc vka vss tap vref dis en ib_dc ovcmp
vsink rail sink_top 0
xdis sink_top vss dis discharge width=1.8u

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(rail_src) v(dis) v(vreg) v(vref) i(vsink)
tran 50n $&t_f

let t_dis_rise = 0
let t_dis_fall = 0
meas tran t_dis_rise when v(dis)=$&half rise=1 from=$&t_a to=$&t_b
meas tran t_dis_fall when v(dis)=$&half fall=1 from=$&t_e to=$&t_f
if t_dis_rise = 0 or t_dis_fall = 0
  echo "ERROR: the discharge comparator did not switch on the ramps"
  quit 1
end

* EDGE COUNT
let dis_high = v(dis) gt half
let last = length(dis_high) - 1
let before = last - 1
let dis_edges = mean(abs(dis_high[1,last] - dis_high[0,before])) * last

* LEVELS
meas tran v_dis_rise find v(rail_src) at=t_dis_rise
meas tran v_dis_fall find v(rail_src) at=t_dis_fall
meas tran v_reg find v(vreg) at=$&t_a
meas tran v_ref find v(vref) at=$&t_a
meas tran i_sink avg i(vsink) from=$&t_b to=$&t_c
let target = 2 * v_ref
let dis_set_pct = 100 * (v_dis_rise / target - 1)
let dis_release_pct = 100 * (v_dis_fall / target - 1)
let reg_pct = 100 * (v_reg / target - 1)
let reg_margin_pct = dis_release_pct - reg_pct
let sink_ua = 1e6 * i_sink
print dis_set_pct dis_release_pct reg_pct reg_margin_pct sink_ua dis_edges
.endc
.end
