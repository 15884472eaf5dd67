# Power-good window and input-rail lockout

Each rail's power-good is now a window. pgcmp still trips at 95 % against vtap (above), ovcmp trips at +2.5 % against vhi (over), and pgwin gives pg = above and not over on vka. Both comparators are enabled with ref_en, and a disabled comparator holds its output low, so pg is low whenever the reference is off. A rail above the window drops pg, and the sequencer leaves ON for SETTLE as it does for a rail below it.

The lockout holds vin_ok low until the input rail can carry both rails. uvlo is an rhigh string of about 10 Mohm on vin with an hv PMOS switch at its top. The switch gate is the complementary output of a level shifter of ref_en, so the string is off in power-down and with vka absent, and tap then sits at vss. A pgcmp compares tap with vtap and drives vin_ok.

## Cells

| Cell | Ports | Supply | Bias |
|---|---|---|---|
| ovcmp | vka vss inp inn out en ib | vka | 0.1 uA sink from the reference |
| pgwin | vka vss above over pg | vka | none |
| uvlo | vin vss en_hb tap | vin | none |

## Connections in witra_core

| Instance | Line |
|---|---|
| ref_en shifter | `xlsr vka vin vss ref_en ref_en_h ref_en_hb lvlshift` |
| lockout string | `xuvlo vin vss ref_en_hb vin_tap uvlo` |
| lockout comparator | `xok vka vss vin_tap vtap vin_ok ref_en ib_cmp5 pgcmp` |
| 1.0 V above | `xpg1 vka vss vfb vtap above_1v0 ref_en ib_cmp1 pgcmp` |
| 0.5 V above | `xpg5 vka vss vout_0v5 vtap above_0v5 ref_en ib_cmp2 pgcmp` |
| 1.0 V over | `xov1 vka vss vfb vhi over_1v0 ref_en ib_cmp3 ovcmp` |
| 0.5 V over | `xov5 vka vss vout_0v5 vhi over_0v5 ref_en ib_cmp4 ovcmp` |
| 1.0 V window | `xwin1 vka vss above_1v0 over_1v0 pg_1v0 pgwin` |
| 0.5 V window | `xwin5 vka vss above_0v5 over_0v5 pg_0v5 pgwin` |

vin_ok leaves witra_core for the sequencer, whose ports are `witra_seq vka vss clk rst_n en ready vin_ok pg_1v0 pg_0v5 ref_en en_1v0 en_0v5 power_good`. Note that the ovcmp input pair (6u/3u) adds about 0.13 pF to vfb and to vout_0v5.

## Results

Schematic figures from the block benches in benches/blocks/ (ovcmp.sp, uvlo.sp, pgwin.sp), run with `scripts/sim.sh` at tt, ss and ff and with the same decks at the crossings of crossings/witra.toml. The ovcmp trips are given against vref (vhi = 1.025 vref).

| Corner | ovcmp rise / clear (%) | ovcmp iq (uA) | vin_ok rise / fall (V) | string at 2.0 / 3.3 V (uA) | tap at 3.3 V (V) | pgwin static (pA) |
|---|---|---|---|---|---|---|
| tt | 2.55 / 1.95 | 0.162 | 1.703 / 1.654 | 0.17 / 0.28 | 0.921 | 83 |
| ss | 2.45 / 1.99 | 0.159 | 1.696 / 1.655 | 0.13 / 0.21 | 0.921 | 13 |
| ff | 2.65 / 2.18 | 0.171 | 1.727 / 1.674 | 0.25 / 0.42 | 0.920 | 3509 |
| ff, 1.8 V, 70 C, vka 1.14 V | 2.70 / 2.20 | 0.171 | 1.728 / 1.675 | 0.25 / 0.42 | 0.920 | 3223 |
| ff MOS, wcs passives, 3.3 V, 0 C | 2.68 / 1.98 | 0.167 | 1.707 / 1.659 | 0.13 / 0.21 | 0.921 | 288 |
| ss MOS, bcs passives, 1.8 V, 70 C | 2.48 / 1.95 | 0.159 | 1.702 / 1.649 | 0.25 / 0.42 | 0.920 | 51 |
| ss, 3.3 V, 0 C, vka 1.14 V | 2.45 / 1.99 | 0.159 | 1.696 / 1.655 | 0.13 / 0.21 | 0.921 | 13 |

Other figures, at every corner above:
- ovcmp hysteresis is 0.45 to 0.69 %, its rising delay for a 30 mV step is 0.9 to 1.0 us and its falling delay 4.7 to 5.6 us. Ten mismatch samples at tt gave a rising trip of 2.36 to 3.03 % (doc/notes/ovcmp-offset.md).
- The lockout hysteresis is 41 to 53 mV, and with ref_en low the string draws at most 0.09 nA (ff) from 3.3 V.
- pgwin switches in 0.09 to 0.23 ns into the synchroniser input.

The vin_ok trip moves with the pgcmp offset, which is largest at ff (+1.3 % in pgcmp's own bench), so the highest rising trip is 1.728 V against the 1.8 V lower end of vin.
