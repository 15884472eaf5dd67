# Lag compensation over corners

Both loops use the lag network of the architecture. The first cut was sized at tt with k_corner taken as 1.3, and ff light load came out short. All figures are from the schematic.

## First cut

| Run | Rail | PM zero load | PM full load | Crossover zero / full | Gate pole at full load |
|---|---|---|---|---|---|
| `sim.sh tt benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 71.3 deg | 78.3 deg | 2.55 kHz / 61.7 kHz | 293 kHz (4.8x) |
| `sim.sh ss benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 79.8 deg | 71.1 deg | 3.54 kHz / 83.2 kHz | 226 kHz (2.7x) |
| `sim.sh ff benches/blocks/ldo_1v0_ac.sp` | 1.0 V | 53.9 deg | 83.8 deg | 1.78 kHz / 37.2 kHz | 425 kHz (11x) |
| `sim.sh tt benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 71.9 deg | 77.2 deg | 5.59 kHz / 119 kHz | 586 kHz (4.9x) |
| `sim.sh ss benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 78.0 deg | 69.4 deg | 6.47 kHz / 163 kHz | 466 kHz (2.9x) |
| `sim.sh ff benches/blocks/ldo_0v5_ac.sp` | 0.5 V | 59.0 deg | 83.5 deg | 4.53 kHz / 67.9 kHz | 864 kHz (13x) |

- ldo_1v0 missed 55 deg by 1.1 deg at ff light load, and at ss both gate poles sat below the 4x budget.
- Part of the ff shortfall came from the testbench. It fed the OTAs, the pass cells and the 4 uA bleed from fixed currents, so R_z fell by about 1.9x from ss to ff while gm_ota did not rise, and the crossover spread was 2.2x. In the macro every bias is mirrored from the reference's rhigh string at vref, so ib rises as rhigh falls and gm_ota x R_z holds apart from the temperature term. `signoff sim signoff/witra.toml ac_1v0 --corner ff` gave 64.9 deg at zero load (crossover 2.79 kHz) on that first cut, against 53.9 deg in the block testbench.

## Fix

- The block testbenches now derive every bias from a 0.5 V source across an rhigh string of the reference's length, scaled to the tt currents, so they spread over corners as the macro does. The crossover now spreads about 1.5x (full load, ss against ff).
- R_z was cut so that the gate pole sits at least 4.3x above the full-load crossover at ss: 1.36 Mohm (l = 420 um) for 1.0 V and 2.56 Mohm (l = 790 um) for 0.5 V. The resized OTA (see the note on the 0.5 V rail offset) has the first cut's gm within a few percent.
- C_z went up to keep the lag zero under the ff light-load crossover: 24 units (60000 um2, about 144 pF) for 1.0 V and 6 units (15000 um2, about 36 pF) for 0.5 V. The 170 pF of a k_corner near 2 was not needed once the bias tracks rhigh.

Schematic, `sim.sh CORNER benches/blocks/ldo_RAIL_ac.sp`:

| Rail | Corner | PM zero load | PM full load | Crossover zero / full | Gate pole at full load | OTA DC gain |
|---|---|---|---|---|---|---|
| 1.0 V | tt | 69.5 deg | 80.0 deg | 2.25 kHz / 53.7 kHz | 348 kHz (6.5x) | 104 dB |
| 1.0 V | ss | 74.1 deg | 76.0 deg | 2.14 kHz / 61.8 kHz | 268 kHz (4.3x) | 101 dB |
| 1.0 V | ff | 62.0 deg | 83.5 deg | 2.41 kHz / 41.7 kHz | 504 kHz (12x) | 81 dB |
| 0.5 V | tt | 70.4 deg | 80.3 deg | 4.98 kHz / 106 kHz | 735 kHz (6.9x) | 95 dB |
| 0.5 V | ss | 74.7 deg | 76.8 deg | 4.70 kHz / 121 kHz | 587 kHz (4.8x) | 96 dB |
| 0.5 V | ff | 63.3 deg | 83.7 deg | 5.31 kHz / 83.2 kHz | 1.09 MHz (13x) | 76 dB |

The OTA gain is read into the gate network at 1 mHz, as the lower of the two loads.

## Open points

- ff light load is still the tightest case (62.0 deg on 1.0 V). The crossings with fast MOS and slow rhigh have not been run on this cut.
- The wake tail at ff (302 us to 1 % on the first cut, `sim.sh ff benches/blocks/ldo_1v0_tran.sp`) has not been rerun. R_z x C_z is 196 us against 192 us before, so we expect a similar tail.
