# Extracted netlists and whole-macro time

## Symptom

With div and ota simulated from Magic's extraction, `signoff sim signoff/witra.toml cycle --corner
tt` ran for over 17 minutes without finishing, against 5 min 37 s on the schematic. A 40 us stretch
of the same cycle deck (ngspice alone, `rusage all`) gave:

| Netlist of div and ota | Time points | Matrix factor time | Analysis time |
|---|---|---|---|
| schematic, estimated wire loads | 2676 | 4.2 s | 52 s |
| Magic's extraction | 2331 | 125.7 s | 195 s |
| Magic's extraction, coupling capacitors decoupled to vss | 2355 | 9.3 s | 71 s |

## Cause

The extraction holds 470 coupling capacitors in ota and 119 in div, most of them between the
Metal2 tracks of a row and the Metal3 channel lines that cross them. They tie the nets of each
cell into one dense block of the circuit matrix, and the sparse solver's factorisation of it took
most of every time point. The time step itself was not shorter. KLU (`.options klu`) stopped at
the operating point with a singular matrix on a node between two rhigh segments.

## Fix

`make extract` writes, beside Magic's netlist, a reduced copy (scripts/reduce_extraction.py), and
signoff/witra.toml points the drawn cells' extracted key at that copy. Each coupling capacitor
becomes one of the same value from each of its nets to vss, so every net keeps its capacitance
and only the Miller coupling between nets is lost. signoff/core.toml still judges the cells on
Magic's own netlist.

The cost in accuracy was measured on the 1.0 V loop with div and ota drawn (`signoff sim
signoff/witra.toml ac_1v0 --corner tt`): the phase margin is 67.07 and 71.04 degrees at full and
zero load with Magic's netlist, 67.58 and 71.64 degrees with the coupling decoupled, and 67.5
and 71.5 degrees on the schematic. The decoupled netlist reads about 0.5 degrees high, against a
12 degree margin to the 55 degree limit.

## Fingers and segments

With the reference drawn as well, the transients and the operating points of the macro slowed
again. The dc bench's mismatch runs took 1 to 3 minutes each on a loaded machine, against about
10 s on the schematic, and one operating point of its deck (tt, 0 C, 1.8 V, sample 1, ngspice
alone with `rusage all`) spent 6.4 s in loading 16 iterations. Magic writes every finger of a
MOS and every segment of a folded rhigh as a device of its own: 241 transistors and 154 rhigh
devices in ref against 94 and 29 in the schematic, and 35 and 58 in ota against 15 and 4. Each
costs its share of the kit's per-instance parameter expressions.

The reduced copy therefore also joins the fingers of one transistor (same model, gate, bulk,
length and source-drain pair) into one device with their widths, finger counts and junction
areas summed, leaves out transistors with every terminal on one net (the dummies, which LVS
leaves out too), and joins each chain of rhigh segments through nets that nothing else touches
into one device. The joined length adds, for each contact pair that the join removes, the length
whose sheet resistance equals the pair's contact resistance (2 rz weff / rsh, 0.108 um at
0.5 um width), so the resistance at the typical sheet resistance is kept. The capacitors of the
dropped nets are split between the chain's ends, and a chain with both ends on one net (the
divider's dummies) is left out. ref then has 94 transistors and 24 rhigh devices, ota 15 and 4,
and div 2 resistors.
