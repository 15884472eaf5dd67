.subckt lvlshift vka vin vss in out outb
* COMPLEMENT ON VKA
xmp_inb inb in vka vka sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u    ; drives one hv gate
xmn_inb inb in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u

* LATCH ON VIN
* The pull-downs see only vka on their gates, so they are made wide and the
* pull-ups long to win at ss, 0 C, vka 1.14 V against vin 3.3 V.
xmn_a a in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.8p as=1.2p pd=4.8u ps=7.2u       ; two fingers, shared drain
xmn_b b inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.8p as=1.2p pd=4.8u ps=7.2u
xmp_a a b vin vin sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u          ; weak keeper, only holds the state
xmp_b b a vin vin sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

* POWER-UP BIAS
* With vka absent both pull-downs are off and the latch has no defined state.
* This one-sided NMOS pulls b down as soon as a rises, so the latch settles to
* out low. It is off while a is low and has no drain voltage while a is high,
* so it draws no static current.
xmn_bias b a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u  ; stronger than the 0.3u/2u keeper on b

* OUTPUT BUFFERS
* Buffers keep the load off the latch nodes, so the long keepers see only a
* few femtofarads.
xmp_out out a vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u      ; drives the enable nets on vin
xmn_out out a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmp_outb outb b vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmn_outb outb b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* WIRING
cw_inb inb vss 1f
cw_a a vss 2f
cw_b b vss 2f
cw_out out vss 3f
cw_outb outb vss 3f
.ends lvlshift
