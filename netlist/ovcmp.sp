.subckt ovcmp vka vss inp inn out en ib
* The mirror and gain stage are long so that the diode sits near 0.1 V even at
* ff and 70 C. With the pgcmp sizes it fell to 56 mV there, the mirror output
* left saturation at the flip point and the trip moved up by 2 %.

* BIAS
xmp_diode ib ib vka vka sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; 0.1 uA from the ref sink, as in pgcmp
xmp_tail tail ib vka vka sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; half of ib for the pair
xmp_load y ib vka vka sg13_lv_pmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; ib/16 for the gain stage

* INPUT PAIR
xmp_inp d1 inp tail tail sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 18 um2 for 0.7 mV sigma, own well for headroom at 1.14 V
xmp_inn x inn tail tail sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; matched to xmp_inp

* MIRROR LOAD WITH SWITCHED LEG
xmn_diode d1 d1 vss vss sg13_lv_nmos w=4u l=21u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; 25 nA, W/L 0.19 lifts v(d1), 84 um2 for matching
* Main plus leg is 0.96 of the diode, so the rising trip sits about 0.3 % under inn at tt.
* Centred on inn, the trip reached +3.0 % of vref in the ff mismatch samples
* (doc/notes/pg-window-mismatch.md).
xmn_main x d1 vss vss sg13_lv_nmos w=3.68u l=21u ng=1 ad=1.25p as=1.25p pd=8.04u ps=8.04u     ; sets the falling trip
* The switch sits under the leg, so that the edges of outb couple into xs and not into x,
* which carries a few nA. With the switch on x the comparator chattered for up to 13 us
* while its input crossed the trip slowly (doc/notes/cmp-chatter.md).
xmn_leg x d1 xs vss sg13_lv_nmos w=0.3u l=40u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; about 7 % of the diode, 0.5 to 0.7 % hysteresis
xmn_switch xs outb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; carries about 2 nA

* GAIN STAGE
xmn_gain y x vss vss sg13_lv_nmos w=0.6u l=12u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u  ; diode's W/L/4 and L at ib/16, flips with x near v(d1)
* ib/32 more is switched onto y while out is low, so that the gain stage has a hysteresis of its
* own. On a slowly falling input y crosses the output's threshold in about 0.5 us, and the
* charge that the leg draws when its switch closes lifted x by 8 mV and turned y back, so out
* switched three times (doc/notes/cmp-chatter.md).
xmp_hold hold ib vka vka sg13_lv_pmos w=0.25u l=16u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; half of xmp_load
xmp_hold_switch y out hold vka sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* DISABLE
* The x clamp is an hv device because the lv one leaked 1.3 nA at ff and 70 C,
* 5 % of the pair current.
xmp_ib_off ib en vka vka sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn_x_off x enb vss vss sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmp_y_off y en vka vka sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

xmp_enb enb en vka vka sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_enb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* OUTPUT NOR (y, enb)
xmp_nor_en nor_mid enb vka vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_nor_y out y nor_mid vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_nor_y out y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn_nor_en out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

xmp_outb outb out vka vka sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn_outb outb out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* WIRING
cw_ib ib vss 20f     ; bias line across the macro from the reference
cw_tail tail vss 2f
cw_d1 d1 vss 2f
cw_x x vss 2f
cw_xs xs vss 1f
cw_y y vss 2f
cw_hold hold vss 0.5f
cw_enb enb vss 1f
cw_out out vss 3f
cw_outb outb vss 1f
.ends ovcmp
