# Extracted coupling capacitance and whole-macro time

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

`make extract` writes, beside Magic's netlist, a copy with each coupling capacitor replaced by one
of the same value from each of its nets to vss (scripts/decouple_caps.py), and signoff/witra.toml
points the drawn cells' extracted key at that copy. Every net keeps its capacitance, and only the
Miller coupling between nets is lost. signoff/core.toml still judges the cells on Magic's own
netlist.

The cost in accuracy was measured on the 1.0 V loop (`signoff sim signoff/witra.toml ac_1v0
--corner tt`): the phase margin is 67.07 and 71.04 degrees at full and zero load with Magic's
netlist, 67.58 and 71.64 degrees with the decoupled one, and 67.5 and 71.5 degrees on the
schematic. The decoupled netlist reads about 0.5 degrees high, against a 12 degree margin to the
55 degree limit.
