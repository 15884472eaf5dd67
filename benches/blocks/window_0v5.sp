0.5 V rail power-good window and discharge trip levels
* reltol 1e-3: against 1e-4 every trip at tt moved by under 0.0005 % of vref, and the run took
* three quarters of the time
* cshunt: 1 fF from every node to ground, under every wire estimate, for ngspice's timestep
* control and its transient fallback for an operating point (doc/notes/bench-convergence.md)
.options method=gear reltol=1e-3 rshunt=1e12 cshunt=1e-15
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
vsup vin 0 {vdd}
vka vka 0 {vka}
vss vss 0 0
ib_pg ib_pg 0 0.1u
ib_ov ib_ov 0 0.1u
ib_dc ib_dc 0 0.1u
bib_pass ib_pass 0 i = 0.25u * (1 - exp(-max(v(ib_pass), 0) / 0.05))

* REFERENCE TAPS
* vref, vhi (vref + 2.5 %) and vtap (95 %) through the impedance of the string at each node
.param vr=0.5
vvref vref_src 0 {vr}
rvref vref_src vref 100k
vvhi vhi_src 0 {1.025 * vr}
rvhi vhi_src vhi 50k
vvtap vtap_src 0 {0.95 * vr}
rvtap vtap_src vtap 250k
ven en_src 0 {vka}
ren en_src en 10k

* RAIL
* A slow ramp through each trip region and fast steps between them: up through the 95 % tap, up
* through the discharge and over-voltage trips, down through their release, and down through
* the tap again. The slow rate is the bleed's own (0.5 uA on 10 nF), the slowest the rail moves
* in a wake. Each comparator's delay then moves its trip by about 0.05 % against a static
* sweep (outward, so the hysteresis reads about 0.1 % wider). The trips are read at
* the source.
* The two ramps through the 95 % tap, whose trips (pg_rise_pct, pg_fall_pct) no row judges, run
* four times as fast, which moved those two readings outward by 0.06 % at tt and takes 0.7 ms
* off the run; the over-voltage and discharge ramps keep the bleed's rate.
.param rate=50 rate_tap={4 * rate}
.param t_a=20u t_b=30u t_c={t_b + 0.05 * vr / rate_tap} t_d={t_c + 10u}
.param t_e={t_d + 0.032 * vr / rate}
.param t_top={t_e + 5u} t_f={t_e + 20u} t_g={t_f + 0.03 * vr / rate} t_h={t_g + 10u}
.param t_i={t_h + 0.044 * vr / rate_tap}
vrail rail_src 0 pwl(0 {0.91 * vr} {t_a} {0.91 * vr} {t_b} {0.926 * vr} {t_c} {0.976 * vr}
+ {t_d} {1.006 * vr} {t_e} {1.038 * vr} {t_top} {1.045 * vr} {t_top + 10u} {1.045 * vr}
+ {t_f} {1.032 * vr} {t_g} {1.002 * vr} {t_h} {0.95 * vr} {t_i} {0.906 * vr})
rrail rail_src rail 1
.csparam vref_nom={vr} vtap_nom={0.95 * vr} half={vka / 2}
.csparam t_b={t_b} t_c={t_c} t_d={t_d} t_e={t_e} t_f={t_f} t_g={t_g} t_h={t_h} t_i={t_i}
.csparam t_top={t_top} t_top_end={t_top + 10u}
cload rail vss 10n

* BLEED AND TAP
* the regulator is disabled, so its pass device is off and only the bleed loads the rail
xpass vin vss gate rail vss ib_pass tap pass_0v5

* WINDOW
xpg vka vss rail vtap above en ib_pg pgcmp
xov vka vss rail vhi over en ib_ov ovcmp
xwin vka vss above over pg pgwin
xload sense pg vka vss sg13g2_buf_1
cpg pg vss 5f

* DISCHARGE
xdc vka vss tap vref dis en ib_dc ovcmp
vsink rail sink_top 0
xdis sink_top vss dis discharge

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(rail_src) v(above) v(over) v(pg) v(dis) i(vsink)
tran 20n $&t_i

let t_above_rise = 0
let t_above_fall = 0
let t_over_rise = 0
let t_over_fall = 0
let t_dis_rise = 0
let t_dis_fall = 0
let t_pg_on = 0
let t_pg_off = 0
let t_pg_on_again = 0
let t_pg_off_again = 0
meas tran t_above_rise when v(above)=$&half rise=1 from=$&t_b to=$&t_c
meas tran t_pg_on when v(pg)=$&half rise=1 from=$&t_b to=$&t_c
meas tran t_over_rise when v(over)=$&half rise=1 from=$&t_d to=$&t_e
meas tran t_pg_off when v(pg)=$&half fall=1 from=$&t_d to=$&t_e
meas tran t_dis_rise when v(dis)=$&half rise=1 from=$&t_d to=$&t_e
meas tran t_over_fall when v(over)=$&half fall=1 from=$&t_f to=$&t_g
meas tran t_pg_on_again when v(pg)=$&half rise=1 from=$&t_f to=$&t_g
meas tran t_dis_fall when v(dis)=$&half fall=1 from=$&t_f to=$&t_g
meas tran t_above_fall when v(above)=$&half fall=1 from=$&t_h to=$&t_i
meas tran t_pg_off_again when v(pg)=$&half fall=1 from=$&t_h to=$&t_i
if t_above_rise = 0 or t_pg_on = 0 or t_over_rise = 0 or t_pg_off = 0 or t_dis_rise = 0
  echo "ERROR: a comparator or the window did not switch on the rising ramp"
  quit 1
end
if t_over_fall = 0 or t_pg_on_again = 0 or t_dis_fall = 0 or t_above_fall = 0 or t_pg_off_again = 0
  echo "ERROR: a comparator or the window did not switch on the falling ramp"
  quit 1
end

* EDGE COUNT
* pg switches four times and dis twice in a clean run. A comparator that chatters through its
* trip adds edges, and the levels below are then those of its first crossing.
let pg_high = v(pg) gt half
let dis_high = v(dis) gt half
let last = length(pg_high) - 1
let before = last - 1
let pg_edges = mean(abs(pg_high[1,last] - pg_high[0,before])) * last
let dis_edges = mean(abs(dis_high[1,last] - dis_high[0,before])) * last

* LEVELS
meas tran v_above_rise find v(rail_src) at=t_above_rise
meas tran v_above_fall find v(rail_src) at=t_above_fall
meas tran v_over_rise find v(rail_src) at=t_over_rise
meas tran v_over_fall find v(rail_src) at=t_over_fall
meas tran v_dis_rise find v(rail_src) at=t_dis_rise
meas tran v_dis_fall find v(rail_src) at=t_dis_fall
meas tran v_pg_on find v(rail_src) at=t_pg_on
meas tran v_pg_off find v(rail_src) at=t_pg_off
meas tran i_sink avg i(vsink) from=$&t_top to=$&t_top_end
let pg_rise_pct = 100 * (v_above_rise / vtap_nom - 1)
let pg_fall_pct = 100 * (v_above_fall / vtap_nom - 1)
let over_rise_pct = 100 * (v_over_rise / vref_nom - 1)
let over_clear_pct = 100 * (v_over_fall / vref_nom - 1)
let dis_set_pct = 100 * (v_dis_rise / vref_nom - 1)
let dis_release_pct = 100 * (v_dis_fall / vref_nom - 1)
let win_low_pct = 100 * (v_pg_on / vref_nom - 1)
let win_high_pct = 100 * (v_pg_off / vref_nom - 1)
let release_margin_pct = over_clear_pct - dis_release_pct
let sink_ua = 1e6 * i_sink
print pg_rise_pct pg_fall_pct over_rise_pct over_clear_pct
print dis_set_pct dis_release_pct release_margin_pct
print win_low_pct win_high_pct sink_ua
print pg_edges dis_edges
.endc
.end
