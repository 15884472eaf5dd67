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

## The reference's start-up on the decoupled copy

### Symptom

In the CI of f5d5445, reference_startup passed at ff with 0.599 V against its 0.6 V limit. The
worst case was the start-up bench's fast keep-alive ramp (vka to 1.26 V in 1 us, en tied
high): on the reduced copy of ref, vref overshot to 0.70 V at 2 us and ready rose at 4.66 us
with vref still at 0.599 V, against a settled 0.483 V. The same case on Magic's own netlist
(`scripts/sim.sh ff` on a copy of benches/startup.sp that writes the waveforms, with
build/extracted/ref.spice) peaked at 0.532 V and gave 0.508 V at ready; on the schematic,
0.500 V and 0.500 V.

### Cause

The decoupling dropped every coupling capacitor between two nets, and the largest ones in ref
sit where the circuit needs them: pbias to vka (27 fF), which lets the PMOS mirror gates follow
vka as it ramps, nbias to pbias (25 fF), and amp_mirror to amp_out (20 fF) inside the buffer.
Tied to vss instead, pbias lagged the ramp, every PMOS mirror ran far above its current and the
buffer drove vref up. Keeping only the couplings to the supply ports gave a peak of 0.647 V.

### Fix

The reduced copy now keeps every coupling capacitor of at least 1 fF, and every one with an end
on a supply port (vss, vka, vin), as Magic wrote it, and decouples only the smaller ones between
two signal nets. Of the 1958 capacitors in ref's extraction that do not touch vss (its supply
couplings among them), the reduced copy keeps 186 as Magic wrote them, the 147 of 1 fF and more
among them, which hold 85 % of that capacitance; ota keeps 83 of its 470 and div 3 of its 119
(counted in the reduced files, after the chains are joined). A kept coupling whose ends are both inside one
joined rhigh chain goes a quarter to each pair of the chain's ends. With it (runs of `signoff
sim signoff/witra.toml BENCH --corner CORNER -j 1` on the drawn cells, schematic otherwise):

| Run | Decoupled copy | Copy with the larger couplings kept |
|---|---|---|
| startup, vref at ready over the three cases, tt | 0.460 to 0.549 V | 0.458 to 0.521 V |
| startup, ss | 0.554 to 0.563 V | 0.536 to 0.550 V |
| startup, ff | 0.468 to 0.599 V | 0.468 to 0.509 V |
| ac_1v0 at tt, phase margin at full and zero load | 67.58 and 71.64 deg (above) | 67.06 and 71.00 deg |
| cycle at tt: wake, error at power_good, settled error | 122.9 us, 2.68 %, 2.33 % | 126.8 us, 2.77 %, 2.45 % |
| cycle at tt, time of the run | 4 min 50 s | 4 min 53 s |
| cycle at ss: wake, error at power_good, settled error | 155.7 us wake (CI) | 160.4 us, 2.25 %, 2.14 % |
| cycle at ff: wake, error at power_good, settled error | 2.49 % settled (CI) | 93.2 us, 2.49 %, 2.51 % |

The phase margin now agrees with Magic's netlist (67.07 and 71.04 deg) to 0.04 degrees, and the
run takes the same time, so the larger couplings do not rebuild the dense block. The cycle's
1.0 V rail sits 0.1 % higher at power_good: its light-load level after the wake is still the
wake's overshoot bleeding off through the divider, and the kept couplings inside the OTA slow
its recovery a little.
