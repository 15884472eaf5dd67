# Crossings

The locked corners pair slow MOS with slow passives, low supply and cold, and the reverse. The
worst cases of some blocks lie between them, so `make crossings` runs each block's shortest
bench at five crossings of the specification's ranges (crossings/witra.toml). The loop benches
here use bench sources for vref and the bias sinks, so they show the loops alone; the
whole-macro margins with the real reference are sign-off rows.

| Crossing | MOS | Passives | vin | vka | Temperature |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 1.8 V | 1.14 V | 0 C |
| fast_hot_low | ff | bcs | 1.8 V | 1.14 V | 70 C |
| fast_mos_slow_passives | ff | wcs | 3.3 V | 1.26 V | 0 C |
| slow_mos_fast_passives | ss | bcs | 1.8 V | 1.14 V | 70 C |
| shifter_worst | ss | wcs | 3.3 V | 1.14 V | 0 C |

## Results

All figures are from the schematic, one `signoff sim crossings/witra.toml BENCH --corner
CROSSING` run each, as `make crossings` runs them.

| Crossing | PM 1.0 V, lower / higher of both loads | PM 0.5 V, lower / higher of both loads | vref at ready, worst | pgcmp trips, rise / fall | lvlshift delay |
|---|---|---|---|---|---|
| slow_cold | 74.15 / 75.96 deg | 74.67 / 76.84 deg | 0.530 V | -0.50 / -2.69 % | 5.2 ns |
| fast_hot_low | 62.15 / 83.46 deg | 63.26 / 83.79 deg | 0.438 V | +1.34 / -1.58 % | 4.8 ns |
| fast_mos_slow_passives | 73.79 / 73.97 deg | 74.47 / 74.97 deg | 0.425 V | +0.09 / -2.45 % | 1.7 ns |
| slow_mos_fast_passives | 62.45 / 84.12 deg | 63.43 / 84.32 deg | 0.582 V | -0.24 / -3.11 % | 6.3 ns |
| shifter_worst | 73.84 / 75.90 deg | 74.53 / 76.26 deg | 0.530 V | -0.50 / -2.69 % | 2.2 ns |

- Every loop keeps at least 62 degrees, and the level shifter flips everywhere, including
  ss with vka 1.14 V against vin 3.3 V, with no static current above 0.05 nA.
- The reference starts at every crossing, but vref at ready comes within 25 mV of the row's
  limits: 0.425 V with fast MOS and slow passives, 0.582 V with slow MOS and fast passives.
  These are untrimmed values (code 8), and ready rises before the buffer has fully settled on
  the slow keep-alive ramp.
- The comparator's hysteresis leaves its 2 to 3 % window at fast_hot_low (falling trip
  -1.58 %) and at slow_mos_fast_passives (-3.11 %). The rising trip stays within 1.4 % of vtap.

## Loops with the load shunt

The loop benches were rerun on the load-following lag resistor (doc/notes/loop-load-shunt.md), with the same command. The table above keeps the figures of the landed loops.

| Crossing | PM 1.0 V, lower / higher of both loads | PM 0.5 V, lower / higher of both loads |
|---|---|---|
| slow_cold | 72.26 / 75.23 deg | 75.60 / 75.95 deg |
| fast_hot_low | 65.15 / 68.03 deg | 72.69 / 74.25 deg |
| fast_mos_slow_passives | 63.92 / 73.28 deg | 74.66 / 75.48 deg |
| slow_mos_fast_passives | 66.85 / 70.72 deg | 73.41 / 75.55 deg |

shifter_worst runs the same loops as slow_cold at 3.3 V and was not rerun.

## Whole macro at the supply ends

The locked corners run slow MOS at 1.8 V and fast MOS at 3.3 V. `make crossings` also runs the
whole-macro cycle (wake at light load, both load steps, power-down, with the co-simulated
sequencer) at the two pairings they leave out. Figures are from the schematic, `signoff sim
crossings/witra.toml cycle --corner CROSSING -j 1`.

| Crossing | MOS, passives | vin, vka, temperature | Trim code | Wake-up | Rails at power_good | Settled error | Peak input current |
|---|---|---|---|---|---|---|---|
| fast_hot_low_vka | ff, bcs | 1.8 V, 1.26 V, 70 C | 9 | 135.4 us | 1.00 % | 1.32 % | 4.53 mA |
| slow_cold_high | ss, wcs | 3.3 V, 1.14 V, 0 C | 5 | 142.4 us | 2.34 % | 1.98 % | 3.05 mA |

- slow_cold_high gave no value from the deck as CI runs it: the initial operating point of the
  transient (everything off, en low) failed in gmin and source stepping, the same latch folding
  as in doc/notes/bench-convergence.md. The figures above come from a copy of that deck with the
  transient operating point allowed (`optran 1 1 1 100n 1m 20u`), which then ran through. The
  whole-macro decks still switch that fallback off, so this case stays listed in
  signoff/pending.
- Both rails sit above nominal at power_good at slow_cold_high (+2.16 % and +2.34 %) because of
  the light-load wake overshoot (doc/notes/loop-wake-overshoot.md). They stay inside 3 % and
  inside the power-good window.

## After the comparator change

`make crossings` was run again on the netlists of 232258b, where the hysteresis switch of
pgcmp and ovcmp sits under its leg (doc/notes/cmp-chatter.md). All figures are from the
schematic; the whole run took 9 min 51 s.

| Crossing | PM 1.0 V, lower / higher | PM 0.5 V, lower / higher | vref at ready | pgcmp trips, rise / fall | lvlshift delay |
|---|---|---|---|---|---|
| slow_cold | 72.26 / 75.23 deg | 75.60 / 75.95 deg | 0.476 to 0.546 V | -0.63 / -2.71 % | 5.6 ns |
| fast_hot_low | 65.15 / 68.03 deg | 72.69 / 74.25 deg | 0.443 to 0.487 V | +1.15 / -1.58 % | 5.2 ns |
| fast_mos_slow_passives | 63.92 / 73.28 deg | 74.66 / 75.48 deg | 0.430 to 0.480 V | -0.05 / -2.49 % | 1.9 ns |
| slow_mos_fast_passives | 66.85 / 70.72 deg | 73.41 / 75.55 deg | 0.428 to 0.586 V | -0.39 / -3.12 % | 6.8 ns |
| shifter_worst | 66.81 / 74.80 deg | 75.14 / 75.94 deg | 0.476 to 0.546 V | -0.63 / -2.71 % | 2.3 ns |

| Crossing | Trim code | Wake-up | Rails at power_good | Settled error | Peak input current |
|---|---|---|---|---|---|
| fast_hot_low_vka | 9 | 133.9 us | 1.02 % | 1.32 % | 4.53 mA |
| slow_cold_high | | no value | | | |

- The loops are the same as in the table above, since the comparators are not in them.
- The rising trip of pgcmp moved by 0.1 to 0.2 % toward vtap's low side at most crossings and
  stays within 1.2 % of vtap; the falling trip barely moved.
- slow_cold_high again stopped at the transient's initial operating point, as before, and
  stays listed in signoff/pending. It was not rerun with the transient operating point.

## On the drawn core

`make crossings` on commit ee40f4f plus the regenerated op_guess.inc (27 min on a machine shared
with two other workers): ref, ota and div are simulated from their reduced extraction (the
copy with couplings of 1 fF and more kept, doc/notes/extracted-coupling.md), the discharge is in
the macro, and every other cell is its schematic. crossings/witra.toml now gives the drawn cells
their layout and extracted keys as signoff/witra.toml does, and lists the discharge cell, which
its cycle bench lacked.

| Crossing | PM 1.0 V, lower / higher | PM 0.5 V, lower / higher | vref at ready | pgcmp trips, rise / fall | lvlshift delay |
|---|---|---|---|---|---|
| slow_cold | 71.57 / 74.11 deg | 73.13 / 73.19 deg | 0.536 to 0.550 V | -0.63 / -2.71 % | 5.6 ns |
| fast_hot_low | 64.46 / 67.40 deg | 71.02 / 72.44 deg | 0.443 to 0.500 V | +1.15 / -1.58 % | 5.2 ns |
| fast_mos_slow_passives | 63.35 / 72.22 deg | 72.85 / 73.15 deg | 0.431 to 0.470 V | -0.05 / -2.49 % | 1.9 ns |
| slow_mos_fast_passives | 66.17 / 70.05 deg | 71.76 / 73.67 deg | 0.429 to 0.604 V | -0.39 / -3.12 % | 6.8 ns |
| shifter_worst | 66.21 / 73.70 deg | 73.23 / 73.52 deg | 0.536 to 0.550 V | -0.63 / -2.71 % | 2.3 ns |

| Crossing | Trim code | Wake-up | Rails at power_good | Settled error | Peak input current |
|---|---|---|---|---|---|
| fast_hot_low_vka | 10 | 107.3 us | 2.79 % | 2.48 % | 4.57 mA |
| slow_cold_high | 5 | 147.1 us | 2.42 % | 2.25 % | 3.16 mA |

- Every loop keeps at least 63 degrees at every crossing.
- vref at ready goes over the reference_startup row's 0.6 V at slow_mos_fast_passives (ss MOS,
  bcs passives, 1.8 V, vka 1.14 V, 70 C): 0.604 V with en stepped and 0.604 V on the 1 us vka
  ramp, on the extracted ref (0.586 V on the schematic in the run above). It is vref at trim
  code 8, untrimmed, and the row is locked at tt, ss and ff, where it holds (0.458 to 0.550 V
  with this netlist); the crossing is outside it and is recorded here, not gated.
- The cycle at slow_cold_high now passes its initial operating point and runs through, as the
  CI's decks run it (no transient operating point). The same deck with the previous reduced
  copy (every coupling decoupled to vss) still stopped there earlier in the same session
  (`signoff sim crossings/witra.toml cycle --corner slow_cold_high -j 1`), so the converging
  case is one netlist away from the failing one; the 1e15 ohm shunt of benches/macro.inc was in
  both.
- pgcmp and the level shifter are schematics and gave the same figures as before.

## Whole wake at every process corner and supply and temperature end

The two whole-macro crossings above (slow_cold_high and fast_hot_low_vka) are now two of twelve.
crossings/witra.toml names the whole wake at tt, ss and ff, each at vin 1.8 and 3.3 V and at 0
and 70 C, with vka and the passives at the process corner's own values (wake_PROCESS_VIN_TEMP),
and `make crossings` runs the cycle at all twelve, four at a time, with rows for the settled
error, the wake, the error at power_good (3 % and 2 %), the 1.0 V wake peak and power_good held
in ON. The same file holds the three locked corners with ten-sample mismatch rows for
`make mismatch-wake`.

A review of the landing of c3b33c0 found that the cycle at ss with vin at 1.8 V and 70 C misses
two locked rows. We ran it on that landing with
`signoff sim signoff/witra.toml cycle --corner ss --at temp=70 -j 1` (core extracted, run folder
/work/runs/me/cycle.ss70.base): wake 208.07 us, error at power_good 3.67 %, 1.0 V wake peak
+2.22 %. A copy of that deck with the sequencer's flags measured showed ready at 30.5 us after
en, the 0.5 V window last rising at 141.9 us and power_good at 208.1 us, so about 66 us went in
waiting for the 1.0 V rail's overshoot to bleed back under its over-voltage clear level. This
crossing is kept in CI as rows wake_up_slow_hot and wake_rails_slow_hot; their figures on the
soft-start netlists are in the README's results.

## Block benches on the soft start with its switch and clamp

`make crossings`' block benches, run one at a time with `signoff sim crossings/witra.toml BENCH
--corner CROSSING -j 1` on commit aaf189a (the loop benches after their change to voltage
injection and a load that fades out below 50 mV; run folders
/work/runs/me/mw/build/crossings/BENCH.CROSSING). The reference is extracted; the loop benches
use bench sources for vref and the bias sinks, and simulate the OTA and divider from their
extraction and the rest from the schematic.

| Crossing | PM 1.0 V, lower / higher of both loads | PM 0.5 V, lower / higher | vref at ready, lowest / highest | pgcmp trips, rise / fall | lvlshift delay |
|---|---|---|---|---|---|
| slow_cold | 71.47 / 74.32 deg | 73.04 / 73.20 deg | 0.543 / 0.560 V | -0.63 / -2.71 % | 5.6 ns |
| fast_hot_low | 64.95 / 67.28 deg | 71.13 / 72.41 deg | 0.447 / 0.515 V | +1.15 / -1.58 % | 5.2 ns |
| fast_mos_slow_passives | 63.00 / 72.43 deg | 72.87 / 73.10 deg | 0.433 / 0.475 V | -0.05 / -2.49 % | 1.9 ns |
| slow_mos_fast_passives | 66.68 / 69.97 deg | 71.86 / 73.63 deg | 0.433 / 0.603 V | -0.39 / -3.12 % | 6.8 ns |
| shifter_worst | 65.93 / 73.92 deg | 73.26 / 73.47 deg | 0.543 / 0.560 V | -0.63 / -2.71 % | 2.3 ns |

- Every loop keeps at least 63 degrees.
- reference_startup misses at slow_mos_fast_passives: vref at ready reads 0.603 V, over its
  0.6 V, and two of the bench's three runs are outside (the landing of c3b33c0 read 0.582 V
  there, before the core mirrors and pair grew for the narrower trim step). It is listed in
  signoff/pending (crossing_reference_startup) and is not a CI row.
- The first runs of this landing's block loop benches found no operating point for the 1.0 V
  loop at full load at slow_cold, fast_hot_low and slow_mos_fast_passives: the bench's plain
  500 uA source carried the rail to -2 V in Newton's iterations. With the fixture's load, which
  fades out below 50 mV, all five give values.

### Whole wake at the twelve crossings

`make crossings`' whole wakes, one `signoff sim crossings/witra.toml cycle --corner CROSSING
--samples 0 -j 1` each, four at a time (run folders /work/runs/me/mw/build/crossings/cycle.*),
reference, OTA and divider extracted. Ten ran on commit aaf189a; the cycle deck then had no node
shunt, and ss at 1.8 V and 70 C and ss at 3.3 V and 0 C stopped on it. ss at 1.8 V and 70 C
ran again with the 1 fF node shunt that the cycle deck now carries (bench-convergence.md).

| Crossing | Code | Wake | At power_good | Settled | 1.0 V wake peak | Either rail's wake peak | Release peak | power_good held | Inrush |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 0 C | 8 | 142.4 us | 1.08 % | 1.00 % | +0.90 % | +1.60 % | +2.00 % | 1.00 | 3.67 mA |
| tt, 1.8 V, 70 C | 8 | 144.8 us | 1.08 % | 0.88 % | +0.76 % | +2.54 % | +1.90 % | 1.00 | 3.82 mA |
| tt, 3.3 V, 0 C | 8 | 140.1 us | 0.93 % | 0.97 % | +0.93 % | +1.69 % | +2.03 % | 1.00 | 3.65 mA |
| tt, 3.3 V, 70 C | 8 | 141.7 us | 1.08 % | 0.82 % | +0.77 % | +2.41 % | +1.91 % | 1.00 | 3.89 mA |
| ss, 1.8 V, 0 C | 4 | 187.8 us | 1.78 % | 1.77 % | +1.10 % | +1.78 % | +2.45 % | 1.00 | 3.17 mA |
| ss, 1.8 V, 70 C (shunt) | 4 | 166.7 us | 0.14 % | 0.66 % | +0.31 % | +0.72 % | +1.67 % | 1.00 | 3.33 mA |
| ss, 3.3 V, 0 C | | no value | | | | | | | |
| ss, 3.3 V, 70 C | 4 | 163.5 us | 0.25 % | 0.68 % | +0.34 % | +0.90 % | +1.73 % | 1.00 | 3.39 mA |
| ff, 1.8 V, 0 C | 11 | 110.4 us | 0.95 % | 0.50 % | +0.60 % | +1.62 % | +1.48 % | 1.00 | 4.47 mA |
| ff, 1.8 V, 70 C | 11 | 121.3 us | 0.81 % | 0.50 % | +0.64 % | +3.13 % | +1.53 % | 1.00 | 4.58 mA |
| ff, 3.3 V, 0 C | 11 | 105.7 us | 0.92 % | 0.47 % | +0.62 % | +1.88 % | +1.50 % | 1.00 | 4.46 mA |
| ff, 3.3 V, 70 C | 11 | 113.5 us | 0.94 % | 0.48 % | +0.66 % | +2.32 % | +1.54 % | 1.00 | 4.72 mA |

- Every crossing that ran meets wake_up (at most 187.8 us), wake_rails (at most 1.78 %) and
  the 2 % margin row, function, the 1.0 V wake peak and power_good held, and the inrush stays
  under the 5 mA stretch figure. ss at 1.8 V and 70 C, the crossing that missed on c3b33c0
  (208.1 us, 3.67 %), now reads 166.7 us and 0.14 %, and stays in CI as wake_up_slow_hot and
  wake_rails_slow_hot.
- ff at 1.8 V and 70 C takes the 0.5 V rail to +3.13 % while it wakes, past its 3 % range
  before it settles, as some mismatch samples do (doc/mismatch-wake.md; pending row
  wake_peak_0v5).
- ss at 3.3 V and 0 C gave no value: the cycle deck's operating point failed ("The operating
  point could not be simulated successfully"), without the shunt and, in a second run, with it.
  It is a miss of this record, not a reading.

