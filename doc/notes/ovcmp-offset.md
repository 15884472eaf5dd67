# ovcmp: over-voltage trip moved up at ff

ovcmp compares a rail against vhi (vref + 2.5 %) and must trip between +2.0 and +3.0 % of vref, including its own offset. It started as a copy of pgcmp with a smaller hysteresis leg.

## Symptom

With the pgcmp sizes (mirror 3.5u/4u, gain stage 0.9u/1u) the rising trip sat 1.0 % above inn at tt and 2.2 to 2.5 % above it at ff, which put the over-voltage trip near +4.5 % of vref at ff. Schematic, `scripts/sim.sh ff benches/blocks/ovcmp.sp`.

## Cause

We ran a DC sweep of inp and read the mirror currents at ff, 70 C:
- The mirror diode at 25 nA sat at only 56 mV, about two thermal voltages, so the mirror output current depended on its drain voltage. The gain stage (L = 1 um) flipped with x well below v(d1), and the output sank less than its nominal share at the flip point.
- The lv clamp on x (0.3u/2u, gate low) leaked 1.3 nA, 5 % of the pair current, and pulled x down.
- The narrow leg (0.15u) carried twice its nominal share at ff.

## Fix

- Mirror and gain stage are long (diode 4u/21u, gain stage 0.6u/12u at ib/16), so v(d1) is near 0.1 V at ff and the gain stage flips at the diode voltage.
- The x clamp is an hv NMOS.
- The leg is 0.3u/40u, and main sets the trip (3.82u/21u).
- The pair is 6u/3u for about 0.7 mV sigma, against the model's 2.2 mV um for lv PMOS.

The bench reads the trips at the sources (fb and hi), because the pair kicks inn and inp by 1 to 2 mV through their resistors as it switches. At ff and in one mismatch sample the bench stopped with 'timestep too small' at node ib, where the ideal bench sink met 5 fF. The bias line is now 20 fF, which is closer to a line across the macro, and the deck uses gear integration.

## Results

Schematic, `scripts/sim.sh CORNER benches/blocks/ovcmp.sp` with vhi = 0.5125 V (vref 0.5 V). Trips are given against vref.

| corner | over_rise_pct | over_clear_pct | hysteresis_pct | delay_rise_us | delay_fall_us | iq_ua |
|---|---|---|---|---|---|---|
| tt | 2.55 | 1.95 | 0.58 | 0.94 | 5.1 | 0.162 |
| ss | 2.45 | 1.99 | 0.45 | 0.97 | 4.9 | 0.159 |
| ff | 2.65 | 2.18 | 0.46 | 0.88 | 4.9 | 0.171 |

Ten mismatch samples at tt (mos_tt_mismatch, seeds 1 to 10) gave over_rise_pct from 2.36 to 3.03 %, mean 2.60 %. One sample of ten is above 3.0 %, so the offset is nearer 0.65 % than 0.5 % at 3 sigma.

A larger pair (10u/5u) with a 6u/32u mirror, for about 0.45 % at 3 sigma, moved the trip to 2.75 % at ff and stopped the tt bench with 'timestep too small' at node ib on the falling trip, so it was not kept.

The mismatch run of the whole window and the discharge (pg-window-mismatch.md) then reached
+2.99 % at ff, so xmn_main went down to 3.68 um and every trip above moved down by about
0.35 %.
