.subckt ref vka vss en trim0 trim1 trim2 trim3 vref vhi vtap ready ib_ota1 ib_ota2 ib_pass1 ib_pass2 ib_bleed ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 ib_cmp7

* ENABLE
xmen_p en_b en vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmen_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff_p pbias en vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ core off: pmos gates high
xmoff_n nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ core off: nmos gates low

* CORE
xmp1 nbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp2 pbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn1 nbias nbias vss vss sg13_hv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ thick oxide for low leakage, W/L 2 for weak inversion
xmn2 pbias nbias core_src vss sg13_hv_nmos w=96u l=6u ng=16 ad=18.24p as=32.64p pd=102.08u ps=202.88u $ 8 units of mn1
xrc1 core_src core_mid vss rhigh w=0.5u l=200u $ 2 units, about 1.3 Mohm
xrc2 core_mid vss vss rhigh w=0.5u l=200u
xmleak nbias vss vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ sinks the pmos leakage so that the zero-current state holds

* START-UP
xmkick_en kick_src en_b vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkick nbias kick kick_src vka sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ injects into nbias until kick is pulled up
xmkick_up kick pbias vka vka sg13_lv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=9.76u ps=13.44u $ four times the W/L of mp2, wins over rkick once the core runs
xrkick kick vss vss rhigh w=0.5u l=3086u $ 10 Mohm, holds kick low in DC while the core is dead
xmkick_rst kick en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmidle_p idle kick vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmidle_n idle kick vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmclamp vhi idle vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the string low until the core runs

* BIAS VOLTAGE
* The CTAT diode is thick oxide, because its threshold spreads about half as far over the process
* corners as an lv diode's, and the trim's 16 codes must also hold each MOS corner against either
* end of the resistors. It carries what the divider leaves of four core currents, which rises
* about 1.5 %/K and balances its slope with a small PTAT drop. The divider brings vcore down to
* the buffer's 0.36 V.
xmp3a vbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 4 units of mp2
xmp3b vbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp3c vbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp3d vbias pbias vka vka sg13_lv_pmos w=6u l=12u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xrb1 vbias bias_1 vss rhigh w=0.5u l=116u $ 2 units, ptat term
xrb2 bias_1 core_diode vss rhigh w=0.5u l=116u
xmn3 core_diode core_diode vss vss sg13_hv_nmos w=6u l=12u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ ctat term
xrd1 vbias div_1 vss rhigh w=0.5u l=87.5u $ 16 units, vcore at 10/16 of vbias
xrd2 div_1 div_2 vss rhigh w=0.5u l=87.5u
xrd3 div_2 div_3 vss rhigh w=0.5u l=87.5u
xrd4 div_3 div_4 vss rhigh w=0.5u l=87.5u
xrd5 div_4 div_5 vss rhigh w=0.5u l=87.5u
xrd6 div_5 vcore vss rhigh w=0.5u l=87.5u
xrd7 vcore div_7 vss rhigh w=0.5u l=87.5u
xrd8 div_7 div_8 vss rhigh w=0.5u l=87.5u
xrd9 div_8 div_9 vss rhigh w=0.5u l=87.5u
xrd10 div_9 div_10 vss rhigh w=0.5u l=87.5u
xrd11 div_10 div_11 vss rhigh w=0.5u l=87.5u
xrd12 div_11 div_12 vss rhigh w=0.5u l=87.5u
xrd13 div_12 div_13 vss rhigh w=0.5u l=87.5u
xrd14 div_13 div_14 vss rhigh w=0.5u l=87.5u
xrd15 div_14 div_15 vss rhigh w=0.5u l=87.5u
xrd16 div_15 vss vss rhigh w=0.5u l=87.5u

* BUFFER
xmtail amp_tail nbias vss vss sg13_hv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ one unit of mn1
xmin_fb amp_mirror fb amp_tail vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmin_ref amp_out vcore amp_tail vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload_a amp_mirror amp_mirror vka vka sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmload_b amp_out amp_mirror vka vka sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmout vhi amp_out vka vka sg13_lv_pmos w=7u l=4u ad=2.38p as=2.38p pd=14.68u ps=14.68u $ 3.5 units at string current
xmout_off amp_out en vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout_hold amp_out kick vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrz amp_out comp_mid vss rhigh w=0.5u l=400u $ nulling resistor, zero near the output pole
xcc comp_mid vhi cap_cmim w=25u l=25u $ about 0.95 pF

* STRING
* The buffer drives vhi, which sits at 102.5 % of vref. vtap at 95 %, ready tap at 90 %, and the
* feedback taps 1.575 % apart, which put the tt core at code 7.4, the middle of codes 1 to 14.
* The ready tap must stay above tap0, or ready never rises at code 0.
xrs_top vhi vref vss rhigh w=0.5u l=38.56u
xrs0 vref vtap vss rhigh w=0.5u l=77.11u
xrs1 vtap ready_tap vss rhigh w=0.5u l=77.11u
xrs2 ready_tap tap0 vss rhigh w=0.5u l=124.52u
xrs3 tap0 tap1 vss rhigh w=0.5u l=19.60u
xrs4 tap1 tap2 vss rhigh w=0.5u l=19.28u
xrs5 tap2 tap3 vss rhigh w=0.5u l=18.98u
xrs6 tap3 tap4 vss rhigh w=0.5u l=18.70u
xrs7 tap4 tap5 vss rhigh w=0.5u l=18.40u
xrs8 tap5 tap6 vss rhigh w=0.5u l=18.12u
xrs9 tap6 tap7 vss rhigh w=0.5u l=17.84u
xrs10 tap7 tap8 vss rhigh w=0.5u l=17.56u
xrs11 tap8 tap9 vss rhigh w=0.5u l=17.28u
xrs12 tap9 tap10 vss rhigh w=0.5u l=17.02u
xrs13 tap10 tap11 vss rhigh w=0.5u l=16.76u
xrs14 tap11 tap12 vss rhigh w=0.5u l=16.50u
xrs15 tap12 tap13 vss rhigh w=0.5u l=16.24u
xrs16 tap13 tap14 vss rhigh w=0.5u l=15.98u
xrs17 tap14 tap15 vss rhigh w=0.5u l=15.74u
xrs18 tap15 vss vss rhigh w=0.5u l=999.36u

* TRIM MUX
* the taps carry no dc current, so the switch resistance adds no error
xmtinv0_p trim0_b trim0 vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv1_p trim1_b trim1 vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv2_p trim2_b trim2 vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv3_p trim3_b trim3 vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtinv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_0 mux0_0 trim0_b tap0 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_1 mux0_0 trim0 tap1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_2 mux0_1 trim0_b tap2 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_3 mux0_1 trim0 tap3 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_4 mux0_2 trim0_b tap4 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_5 mux0_2 trim0 tap5 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_6 mux0_3 trim0_b tap6 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_7 mux0_3 trim0 tap7 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_8 mux0_4 trim0_b tap8 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_9 mux0_4 trim0 tap9 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_10 mux0_5 trim0_b tap10 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_11 mux0_5 trim0 tap11 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_12 mux0_6 trim0_b tap12 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_13 mux0_6 trim0 tap13 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_14 mux0_7 trim0_b tap14 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0_15 mux0_7 trim0 tap15 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_0 mux1_0 trim1_b mux0_0 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_1 mux1_0 trim1 mux0_1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_2 mux1_1 trim1_b mux0_2 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_3 mux1_1 trim1 mux0_3 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_4 mux1_2 trim1_b mux0_4 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_5 mux1_2 trim1 mux0_5 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_6 mux1_3 trim1_b mux0_6 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1_7 mux1_3 trim1 mux0_7 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2_0 mux2_0 trim2_b mux1_0 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2_1 mux2_0 trim2 mux1_1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2_2 mux2_1 trim2_b mux1_2 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2_3 mux2_1 trim2 mux1_3 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel3_0 fb trim3_b mux2_0 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel3_1 fb trim3 mux2_1 vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SINKS
xmmir sink_gate amp_out vka vka sg13_lv_pmos w=6.9u l=4u ad=2.346p as=2.346p pd=14.48u ps=14.48u $ string current, trimmed for 1.0 V on the sink drains
xmsink_ref sink_gate sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmsink_off sink_gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmota1 ib_ota1 sink_gate vss vss sg13_hv_nmos w=20u l=4u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u
xmota2 ib_ota2 sink_gate vss vss sg13_hv_nmos w=10u l=4u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xmpass1 ib_pass1 sink_gate vss vss sg13_hv_nmos w=10u l=4u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xmpass2 ib_pass2 sink_gate vss vss sg13_hv_nmos w=5u l=4u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u
xmbleed ib_bleed sink_gate vss vss sg13_hv_nmos w=80u l=4u ng=80 ad=15.2p as=15.5p pd=110.4u ps=113u
xmcmp1 ib_cmp1 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp2 ib_cmp2 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp3 ib_cmp3 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp4 ib_cmp4 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp5 ib_cmp5 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp6 ib_cmp6 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmcmp7 ib_cmp7 sink_gate vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* READY
xmcmp_tail cmp_tail pbias vka vka sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcmp_tap cmp_a ready_tap cmp_tail vka sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcmp_core cmp_b vcore cmp_tail vka sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcmp_ma cmp_a cmp_a vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcmp_mb cmp_b cmp_a vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcmp_off cmp_b en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlow_n settle_b cmp_b vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlow_p settle_b pbias vka vka sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlow_off settle_b en vka vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdly_src dly_src pbias vka vka sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdly_sw delay settle_b dly_src vka sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdly_rst delay settle_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcdly delay vss cap_cmim w=14u l=14u $ about 0.3 pF
xmrdy1_p ready_b delay vka vka sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmrdy1_n ready_b delay vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmrdy2_p ready ready_b vka vka sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrdy2_n ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends ref
