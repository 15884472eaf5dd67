* witra model: reference start-up and ready delay, comparator trips and delays
* At reltol 1e-4 the ff run crawled in 6 ns steps after start-up and took over 15 minutes of
* CPU; at 1e-3 it takes about a minute.
.options method=gear reltol=1e-3

* SUPPLY AND PINS
* vka logic through 1 kohm, as the sequencer's standard-cell drivers would give
vkasrc vka 0 {vka}
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
ven en_s 0 pwl(0 0 5u 0 5.01u {vka})
ren en_s en 1k

* REFERENCE
xref vka 0 en trim0 trim1 trim2 trim3 vref vhi vtap ready ib_ota1 ib_ota2 ib_pass1 ib_pass2 ib_bleed ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 ib_cmp7 ref
cvref vref 0 1p
cready ready 0 5f
* wiring outside the cell on the reference's port nets, moved up from ref.sp
cwire_vhi vhi 0 30f
cwire_vref vref 0 20f
cwire_ready ready 0 5f

* each rail-side sink into a node held at 1.0 V
vsink sink 0 1.0
rota1 sink ib_ota1 10k
rota2 sink ib_ota2 10k
rpass1 sink ib_pass1 10k
rpass2 sink ib_pass2 10k
rbleed sink ib_bleed 10k

* the 1.0 V over-voltage, lockout and seventh comparators' sinks, on vka through their diodes' drop
vcmp_unused cmp_unused 0 0.7
rcmp3 cmp_unused ib_cmp3 10k
rcmp5 cmp_unused ib_cmp5 10k
rcmp7 cmp_unused ib_cmp7 10k
cvhi vhi 0 0.2p

* COMPARATORS
* Both run from the reference's own sinks and tap. The first sees a slow triangle through the
* divider midpoint impedance for its trips. The second gets 25 mV steps either side of the tap
* (about 5 %, the overdrive a rail reaches within a microsecond of crossing) for its delays.
vtri tri 0 pwl(0 0.44 40u 0.44 160u 0.50 280u 0.44)
rtri tri inp_tri 250k
xcmp_tri vka 0 inp_tri vtap pg_tri en ib_cmp1 pgcmp
vstep step 0 pwl(0 0.45 60u 0.45 60.01u 0.50 100u 0.50 100.01u 0.45)
rstep step inp_step 1k
xcmp_step vka 0 inp_step vtap pg_step en ib_cmp2 pgcmp
cpg_tri pg_tri 0 5f
cpg_step pg_step 0 5f

* OVER-VOLTAGE COMPARATOR
* The 0.5 V rail's comparator on its own sink sees vhi with an offset that rises from -1.2 %
* to +0.6 % and falls back, at 0.01 %/us. That is about the rate at which the bleeds bring an
* overshoot down, and this comparator's trips move with the rate because it is slow near them.
vov_offset ov_offset 0 pwl(0 -0.012 40u -0.012 220u 0.006 230u 0.006 410u -0.012)
bov ov_src 0 v = v(vhi) * (1 + v(ov_offset))
rov ov_src inp_ov 1k
xcmp_ov vka 0 inp_ov vhi over_ramp en ib_cmp4 ovcmp
cover_ramp over_ramp 0 5f

* DISCHARGE COMPARATOR
* The 0.5 V rail's discharge comparator on its own sink sees the same offset ramp on vref, for
* its trips where the rail in sequenced.sp does not take it across them.
bdis_offset dis_src 0 v = v(vref) * (1 + v(ov_offset))
rdis dis_src inp_dis 1k
xcmp_dis vka 0 inp_dis vref dis_ramp en ib_cmp6 ovcmp
vdis_rail dis_rail 0 0.5
xdis_load dis_rail 0 dis_ramp discharge

.csparam vka_half={vka/2}
.save v(en) v(vref) v(vhi) v(vtap) v(ready) v(inp_tri) v(pg_tri) v(step) v(pg_step) v(inp_ov) v(over_ramp) v(inp_dis) v(dis_ramp)

.control
optran 1 1 1 0 0 0
tran 20n 410u

* START-UP
let vref_end = -1
meas tran vref_end find v(vref) at=275u
let vref_start = 0.9 * vref_end
let t_en = -1
let t_ready = -1
let t_vref = -1
meas tran t_en when v(en)=$&vka_half rise=1
meas tran t_ready when v(ready)=$&vka_half rise=1
meas tran t_vref when v(vref)=$&vref_start rise=1
let vtap_end = -1
meas tran vtap_end find v(vtap) at=275u
let vhi_end = -1
meas tran vhi_end find v(vhi) at=275u

* TRIPS ON THE TRIANGLE
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(pg_tri)=$&vka_half rise=1 from=40u
meas tran t_fall when v(pg_tri)=$&vka_half fall=1 from=160u
let vinp_rise = -1
let vtap_rise = -1
let vinp_fall = -1
let vtap_fall = -1
meas tran vinp_rise find v(inp_tri) at=t_rise
meas tran vtap_rise find v(vtap) at=t_rise
meas tran vinp_fall find v(inp_tri) at=t_fall
meas tran vtap_fall find v(vtap) at=t_fall

* OVER-VOLTAGE TRIPS ON THE RAMP
let t_ov_rise = -1
let t_ov_fall = -1
meas tran t_ov_rise when v(over_ramp)=$&vka_half rise=1 from=40u
meas tran t_ov_fall when v(over_ramp)=$&vka_half fall=1 from=230u
let vinp_ov_rise = -1
let vhi_ov_rise = -1
let vinp_ov_fall = -1
let vhi_ov_fall = -1
meas tran vinp_ov_rise find v(inp_ov) at=t_ov_rise
meas tran vhi_ov_rise find v(vhi) at=t_ov_rise
meas tran vinp_ov_fall find v(inp_ov) at=t_ov_fall
meas tran vhi_ov_fall find v(vhi) at=t_ov_fall

* DISCHARGE TRIPS ON THE RAMP
let t_dis_rise = -1
let t_dis_fall = -1
meas tran t_dis_rise when v(dis_ramp)=$&vka_half rise=1 from=40u
meas tran t_dis_fall when v(dis_ramp)=$&vka_half fall=1 from=230u
let vinp_dis_rise = -1
let vref_dis_rise = -1
let vinp_dis_fall = -1
let vref_dis_fall = -1
meas tran vinp_dis_rise find v(inp_dis) at=t_dis_rise
meas tran vref_dis_rise find v(vref) at=t_dis_rise
meas tran vinp_dis_fall find v(inp_dis) at=t_dis_fall
meas tran vref_dis_fall find v(vref) at=t_dis_fall

* DELAYS ON THE STEPS
let t_step_up = -1
let t_step_down = -1
let t_step_rise = -1
let t_step_fall = -1
meas tran t_step_up when v(step)=0.475 rise=1
meas tran t_step_down when v(step)=0.475 fall=1
meas tran t_step_rise when v(pg_step)=$&vka_half rise=1 from=60u
meas tran t_step_fall when v(pg_step)=$&vka_half fall=1 from=100u

echo "raw_vref = $&vref_end"
echo "raw_vtap = $&vtap_end"
echo "raw_vhi = $&vhi_end"
echo "raw_t_en = $&t_en"
echo "raw_t_ready = $&t_ready"
echo "raw_t_vref = $&t_vref"
echo "raw_t_rise = $&t_rise"
echo "raw_t_fall = $&t_fall"
echo "raw_vinp_rise = $&vinp_rise"
echo "raw_vtap_rise = $&vtap_rise"
echo "raw_vinp_fall = $&vinp_fall"
echo "raw_vtap_fall = $&vtap_fall"
echo "raw_t_ov_rise = $&t_ov_rise"
echo "raw_t_ov_fall = $&t_ov_fall"
echo "raw_vinp_ov_rise = $&vinp_ov_rise"
echo "raw_vhi_ov_rise = $&vhi_ov_rise"
echo "raw_vinp_ov_fall = $&vinp_ov_fall"
echo "raw_vhi_ov_fall = $&vhi_ov_fall"
echo "raw_t_dis_rise = $&t_dis_rise"
echo "raw_t_dis_fall = $&t_dis_fall"
echo "raw_vinp_dis_rise = $&vinp_dis_rise"
echo "raw_vref_dis_rise = $&vref_dis_rise"
echo "raw_vinp_dis_fall = $&vinp_dis_fall"
echo "raw_vref_dis_fall = $&vref_dis_fall"
echo "raw_t_step_up = $&t_step_up"
echo "raw_t_step_down = $&t_step_down"
echo "raw_t_step_rise = $&t_step_rise"
echo "raw_t_step_fall = $&t_step_fall"
.endc
.end
