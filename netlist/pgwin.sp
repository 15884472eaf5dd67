.subckt pgwin vka vss above over pg
* ABOVE INVERTED
xmp_aboveb aboveb above vka vka sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum inverter
xmn_aboveb aboveb above vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* OUTPUT NOR (aboveb, over)
xmp_nor_over nor_mid over vka vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; series pair, twice the inverter
xmp_nor_above pg aboveb nor_mid vka sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_nor_above pg aboveb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn_nor_over pg over vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* WIRING
cw_aboveb aboveb vss 1f
cw_mid nor_mid vss 0.5f
cw_pg pg vss 3f
.ends pgwin
