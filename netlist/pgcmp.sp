.subckt pgcmp vka vss inp inn out en ib
* The rising trip sits at inn. The hysteresis comes from the mirror leg xmn_leg,
* which is switched into the pull-down of x only while out is low, so once out
* is high the pair must unbalance to 3.85:2.6 before x drops (about 2.5 %).
* xmn_gain runs at the diode's current density, so the gain stage flips with x
* near the diode voltage and the mirror leaves little systematic offset.

* BIAS
xmp_diode ib ib vka vka sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; 0.1 uA from the ref sink, moderate inversion
xmp_tail tail ib vka vka sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; half of ib for the pair
xmp_load y ib vka vka sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; a quarter of ib, equal to one side of the pair

* INPUT PAIR
xmp_inp d1 inp tail tail sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; weak inversion, own well so the tail keeps headroom at 1.14 V
xmp_inn x inn tail tail sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; matched to xmp_inp, 8 um2 for a mV-level offset

* MIRROR LOAD WITH SWITCHED LEG
xmn_diode d1 d1 vss vss sg13_lv_nmos w=3.5u l=4u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u  ; weak inversion at 25 nA
xmn_main x d1 vss vss sg13_lv_nmos w=2.6u l=4u ng=1 ad=0.88p as=0.88p pd=5.88u ps=5.88u    ; 0.74 of the diode, sets the falling trip
* The switch sits under the leg, so that the edges of outb couple into xs and not into x,
* which carries a few nA. With the switch on x the comparator chattered for up to 13 us
* while its input crossed the trip slowly (doc/notes/cmp-chatter.md).
xmn_leg x d1 xs vss sg13_lv_nmos w=1.25u l=4u ng=1 ad=0.43p as=0.43p pd=3.18u ps=3.18u   ; main plus leg is 1.1 of the diode, centres the rising trip over corners
xmn_switch xs outb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; carries about 10 nA

* GAIN STAGE
xmn_gain y x vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ad=0.31p as=0.31p pd=2.48u ps=2.48u     ; diode's W/L at the same current, so y flips with x near v(d1)

* DISABLE
* Each high-impedance node is clamped while en is low, so no gate floats and no
* mirror draws current when the reference sink is off.
xmp_ib_off ib en vka vka sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; long to keep leakage off ib
xmn_x_off x enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; holds the gain stage off, long for low leakage when hot
xmp_y_off y en vka vka sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u     ; holds y at the out-low level

xmp_enb enb en vka vka sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum inverter
xmn_enb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* OUTPUT NOR (y, enb)
xmp_nor_en nor_mid enb vka vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; series pair, twice the inverter
xmp_nor_y out y nor_mid vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_nor_y out y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn_nor_en out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

xmp_outb outb out vka vka sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; drives only the leg switch
xmn_outb outb out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* WIRING
cw_ib ib vss 5f       ; bias line from the reference
cw_tail tail vss 2f
cw_d1 d1 vss 2f
cw_x x vss 2f
cw_xs xs vss 1f
cw_y y vss 2f
cw_enb enb vss 1f
cw_out out vss 3f
cw_outb outb vss 1f
.ends pgcmp
