# Lag compensation over corners

Both loops use the lag network of the architecture. At tt they meet 55 deg with margin, but the first cut was sized at tt with k_corner taken as 1.3, and ff light load comes out short. All figures are from the schematic.

| Run | Rail | PM zero load | PM full load | Crossover zero / full | Gate pole at full load |
|---|---|---|---|---|---|
| `sim.sh tt benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 71.3 deg | 78.3 deg | 2.55 kHz / 61.7 kHz | 293 kHz (4.8x) |
| `sim.sh ss benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 79.8 deg | 71.1 deg | 3.54 kHz / 83.2 kHz | 226 kHz (2.7x) |
| `sim.sh ff benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 53.9 deg | 83.8 deg | 1.78 kHz / 37.2 kHz | 425 kHz (11x) |
| `sim.sh tt benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 71.9 deg | 77.2 deg | 5.59 kHz / 119 kHz | 586 kHz (4.9x) |
| `sim.sh ss benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 78.0 deg | 69.4 deg | 6.47 kHz / 163 kHz | 466 kHz (2.9x) |
| `sim.sh ff benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 59.0 deg | 83.5 deg | 4.53 kHz / 67.9 kHz | 864 kHz (13x) |

- At ff the light-load crossover falls (weaker OTA gm from the higher ib and lower rhigh, lower pass gm/Id at the light load), while the lag zero barely moves, so the zero sits at about half the crossover instead of a third. ldo_1v0 misses 55 deg by 1.1 deg there.
- At ss the gate pole is only 2.7 to 2.9 times the full-load crossover, below the 4x budget, although the margin is still 69 to 71 deg because the other poles are far out.
- The corner spread of crossover is about 2.2x (ss full load against ff full load), well above the 1.3 assumed for k_corner. The next cut should take the bound at about 1.8 to 2, which puts cz near 170 pF for the 1.0 V rail, or spread less by tying the OTA bias more tightly to rhigh.
- ff also leaves the 1.0 V wake with a slow tail: `sim.sh ff benches/blocks/ldo_1v0_tran.sp` settles within 1% only after 302 us, against 35 us at tt.
