# pgcmp: rising trip moved with corner

The comparator is a PMOS pair on a mirror load whose output leg is split, with the smaller part switched out while out is high. That sets the hysteresis. A gain stage (xmn_gain against a fixed PMOS load) turns node x into a logic level.

## Systematic offset from the gain stage

In the first cut xmn_gain was a small device (0.5u/1u) loaded by 50 nA. The gain stage then flipped at an x voltage far from the mirror diode's voltage, and the finite output resistance of the pair and mirror at 25 nA turned that into an input offset that moved with process and temperature. Schematic figures from `sim.sh CORNER benches/blocks/pgcmp.sp`:

| corner | trip_rise_pct | trip_fall_pct |
|---|---|---|
| tt | -0.63 | -2.88 |
| ss | -0.39 | -2.45 |
| ff | +2.10 | -0.78 |

We split the ff case with TEMP=70 at tt (+0.61 %) and TEMP=27 at ff (+0.40 %), so the error grows with leakage and with a low NMOS threshold together. Removing the disable clamp on x (xmn_x_off) took 0.45 % off at ff.

## Fix

- xmn_gain now runs at the diode's current density (0.9u/1u at 25 nA, load halved to 25 nA), so y flips with x near v(d1), where the mirror is balanced.
- xmn_x_off is 2 um long to cut its leakage when hot.
- The mirror output is 1.1 of the diode (main plus leg) to centre the rising trip over corners, and main alone is 0.74 of the diode for about 2.6 % hysteresis.

A full copy of the diode (3.5u/4u) as xmn_gain removed the offset better but loaded x with about 100 fF, and the falling delay grew to 9.3 us at tt, so it was not kept.

The remaining spread of the rising trip is about 1.8 % from ss to ff (figures in the table below, schematic). A cascode on the pair or the mirror would reduce it if the wake rows need it.

| corner | trip_rise_pct | trip_fall_pct | hysteresis_pct | iq_ua |
|---|---|---|---|---|
| tt | -0.14 | -2.76 | 2.62 | 0.184 |
| ss | -0.50 | -2.69 | 2.19 | 0.180 |
| ff | +1.28 | -1.68 | 2.97 | 0.196 |

At ff the falling trip is only 1.7 % below inn, outside the 2 to 3 % window.
