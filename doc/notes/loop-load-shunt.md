# Lag resistor that follows the load

Each pass cell now puts a load-controlled PMOS shunt across its lag resistor R_0. At light load R_z is R_0 (3.4 Mohm on 1.0 V, 6.8 Mohm on 0.5 V), so the mid-band gain is about 2.5x the old one, and C_z could fall to 30 pF and 12 pF (144 pF and 36 pF landed). At full load the shunt brings R_z to about 0.6 Mohm and 1.5 Mohm, so the gate pole stays far above crossover and C_z follows a load step within tens of microseconds. The shunt is two PMOS back to back with a diode-connected replica at their common source, carrying I_c, a copy of the pass current (1/48000 on 1.0 V, 1/3200 on 0.5 V). A matched leg feeds 1.2 I_c back into the gate.

All figures are from the schematic, block benches (`scripts/sim.sh CORNER benches/blocks/ldo_RAIL_ac.sp` and a step prototype in the run folder) unless a signoff run is named.

## Single shunt referenced to the gate

- Symptom: one PMOS from the gate side to C_z, its gate set by a replica whose source sat on the pass gate, gave a 56 to 70 mV dip for the 10 to 500 uA step at tt, against 31.6 mV on the landed cell.
- Cause: when the gate falls at a load step the replica drags the control node down with it, while C_z holds the far end up. The shunt then sees a large gate-source voltage and conducts exponentially more. The OTA must sink that current, slews, and the gate cannot follow the load.
- Fix: two devices back to back with the replica at their common source. In either direction one of them saturates at (W_shunt/W_replica) I_c, so the shunt is a small-signal conductance near I_c / U_T and a bounded current for a large swing. The dip fell to 22 mV at tt.

## Replica current drawn from the gate

- Symptom: OTA gain into the gate fell from 104 dB to 66 dB at zero load and 44 dB at full load (tt), and vout_1v0 sat 2.5 mV high at full load.
- Cause: I_c leaves the gate node, and it rises as the gate falls. That is a negative conductance at the gate of about I_c / (n U_T), which turns the DC loop gain negative once it exceeds the OTA's output conductance.
- Fix: I_c was cut to 10 nA at full load, and a second copy of the sense current, 1.2 times I_c, is fed back into the gate through a PMOS mirror. The net is a small positive conductance and a DC shift under 0.1 %.

## Mirror ratio and headroom at ss

- Symptom: ss at full load gave 43.9 deg with the gate pole at the crossover (103 kHz), and with the fix above vout_1v0 fell to 0.978 V at ss, 1.8 V, 500 uA.
- Cause: the first sense mirror used a 1 um diode against 10 um outputs, whose ratio moves far over corners. Then, with the shunt's wells at vin, the replica needed more gate-source voltage than the 0.78 V gate at ss allows, so its sink went into triode and the injection leg won.
- Fix: all mirror devices at one length, the shunt and replica in a well tied to their common source, and I_c small enough to keep the replica in weak inversion. vout_1v0 at ss, 500 uA is now 0.9994 V.

## Figures

Schematic, whole macro after trim, `signoff sim signoff/witra.toml BENCH --corner CORNER` (step_0v5 from a scratch configuration that lists benches/step_0v5.sp). The step rows at ff and the step_0v5 rows at ss and ff were run before the 10 Mohm resistor went across the OTA's bias diode, which takes 7 % of its bias:

| Figure | tt | ss | ff |
|---|---|---|---|
| ac_1v0 margin, both loads | 67.7 to 71.7 deg | 72.5 to 75.3 deg | 65.2 to 66.0 deg |
| ac_0v5 margin, both loads | 74.9 to 75.2 deg | 75.0 to 75.9 deg before the resistor, run void (loop-0v5-gate-pole.md) | 73.0 to 74.2 deg |
| step dip, 10 to 500 uA | 22.9 mV | 21.9 mV | 23.5 mV |
| step error 100 us after the step / the release | 0.15 / 0.42 % | 0.67 / 0.43 % | 0.01 / 0.32 % |
| step_0v5 dip, 0 to 50 uA | 11.0 mV | 10.0 mV | 10.8 mV |
| step_0v5 error 100 us after the step / the release | 0.29 / 0.63 % | 0.45 / 0.60 % | 0.09 / 0.27 % |

The release of the 0.5 V rail overshoots by 7 to 8 mV and only the 0.5 uA bleed pulls it back, so its error 100 us later sits near 0.5 % at every corner.
