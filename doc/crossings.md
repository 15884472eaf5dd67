# Crossings

The locked corners pair slow MOS with slow passives, low supply and cold, and the reverse. The
worst cases of some blocks lie between them, so `make crossings` runs each block's shortest
bench at five crossings of the specification's ranges (crossings/witra.toml), and the whole
wake at every process corner with both ends of vin and of temperature. The loop benches use
bench sources for vref and the bias sinks, so they show the loops alone; the whole-macro margins
with the real reference are sign-off rows.

| Crossing | MOS | Passives | vin | vka | Temperature |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 1.8 V | 1.14 V | 0 C |
| fast_hot_low | ff | bcs | 1.8 V | 1.14 V | 70 C |
| fast_mos_slow_passives | ff | wcs | 3.3 V | 1.26 V | 0 C |
| slow_mos_fast_passives | ss | bcs | 1.8 V | 1.14 V | 70 C |
| shifter_worst | ss | wcs | 3.3 V | 1.14 V | 0 C |

## Passives against transistors in CI

The reference's trim and start-up and the whole wake depend on the MOS corner and on the
resistors' absolute value, which the locked corners pair in one way only. signoff/passives.toml
therefore runs the dc bench (trim search, both rails after trim at 0 and 70 C and both ends of
vin), the start-up bench and the cycle at the two passives crossings, with the supplies of the
MOS corner's own locked corner and at 70 C, and holds them to the locked rows' limits. Its
figures are in the README's results. The crossings run nominal, without mismatch samples.
fast_mos_slow_passives trims to code 13, one code from the end, so with a mismatch sigma of 1.0
to 1.3 % of vref about 5 to 10 % of parts at that crossing would need code 15.

## Block benches

`make crossings` on commit a3c2870 (reference, OTA and divider from their reduced extraction,
the rest from the schematic; build/crossings in the work tree, 12 min 54 s of wall time for
the whole target on 8 cores beside other runs).

| Crossing | PM 1.0 V, lower / higher of both loads | PM 0.5 V, lower / higher | vref at ready, lowest / highest | pgcmp trips, rise / fall | lvlshift delay |
|---|---|---|---|---|---|
| slow_cold | 71.47 / 74.32 deg | 73.04 / 73.20 deg | 0.528 / 0.560 V | -0.63 / -2.71 % | 5.6 ns |
| fast_hot_low | 64.95 / 67.28 deg | 71.13 / 72.41 deg | 0.439 / 0.491 V | +1.15 / -1.58 % | 5.2 ns |
| fast_mos_slow_passives | 63.00 / 72.43 deg | 72.87 / 73.10 deg | 0.464 / 0.473 V | -0.05 / -2.49 % | 1.9 ns |
| slow_mos_fast_passives | 66.68 / 69.97 deg | 71.86 / 73.63 deg | 0.446 / 0.555 V | -0.39 / -3.12 % | 6.8 ns |
| shifter_worst | 65.93 / 73.92 deg | 73.26 / 73.47 deg | 0.528 / 0.560 V | -0.63 / -2.71 % | 2.3 ns |

- Every loop keeps at least 63 degrees, and the level shifter flips everywhere, including ss
  with vka 1.14 V against vin 3.3 V.
- vref at ready stays inside the reference_startup row's 0.4 to 0.6 V at every crossing. It is
  read at trim code 8, untrimmed.
- The comparator's hysteresis leaves its 2 to 3 % window at fast_hot_low (falling trip -1.58 %)
  and at slow_mos_fast_passives (-3.12 %). The rising trip stays within 1.2 % of vtap.

## Whole wake at the twelve crossings

One `signoff sim crossings/witra.toml cycle --corner CROSSING --samples 0 -j 1` each, four at
a time, in the same run, with vka and the passives at the process corner's own values.

| Crossing | Code | Wake | At power_good | Settled | 1.0 V wake peak | Either rail's wake peak | Release peak | power_good held | Inrush |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 0 C | 8 | 144.8 us | 1.15 % | 0.99 % | +0.90 % | +1.61 % | +1.99 % | 1.00 | 3.68 mA |
| tt, 1.8 V, 70 C | 8 | 147.9 us | 1.83 % | 1.61 % | +1.51 % | +3.29 % | +2.65 % | 1.00 | 3.83 mA |
| tt, 3.3 V, 0 C | 8 | 141.7 us | 0.92 % | 0.98 % | +0.92 % | +1.69 % | +2.02 % | 1.00 | 3.65 mA |
| tt, 3.3 V, 70 C | 8 | 144.0 us | 1.82 % | 1.56 % | +1.53 % | +3.16 % | +2.66 % | 1.00 | 3.91 mA |
| ss, 1.8 V, 0 C | 5 | 187.0 us | 0.43 % | 1.14 % | -0.24 % | +0.43 % | +1.11 % | 1.00 | 3.17 mA |
| ss, 1.8 V, 70 C | 5 | 168.2 us | 0.27 % | 0.63 % | +0.43 % | +0.85 % | +1.79 % | 1.00 | 3.33 mA |
| ss, 3.3 V, 0 C | | no value | | | | | | | |
| ss, 3.3 V, 70 C | 5 | 165.1 us | 0.37 % | 0.80 % | +0.47 % | +1.01 % | +1.86 % | 1.00 | 3.40 mA |
| ff, 1.8 V, 0 C | 10 | 113.5 us | 0.62 % | 0.55 % | +0.28 % | +1.27 % | +1.15 % | 1.00 | 4.48 mA |
| ff, 1.8 V, 70 C | 10 | 124.5 us | 0.62 % | 0.69 % | +0.45 % | +2.95 % | +1.35 % | 1.00 | 4.59 mA |
| ff, 3.3 V, 0 C | 10 | 109.6 us | 0.55 % | 0.52 % | +0.29 % | +1.53 % | +1.16 % | 1.00 | 4.46 mA |
| ff, 3.3 V, 70 C | 10 | 117.4 us | 0.75 % | 0.67 % | +0.48 % | +2.14 % | +1.35 % | 1.00 | 4.73 mA |

- Every wake that ran meets wake_up, wake_rails and its 2 % margin, function, wake_peak_1v0
  and pg_held.
- ss at 3.3 V and 0 C gave no value: the transient's initial operating point (everything off,
  en low) failed gmin and source stepping, as it did on the earlier reference, and the
  whole-macro decks do not fall back to a transient operating point. The target exits non-zero
  for it, and the case stands in signoff/pending (crossing_wake_ss_3v3_0c).
- The 0.5 V rail peaks at +3.29 % at tt, 1.8 V, 70 C while it wakes, past its 3 % range before
  power_good rises. No row reads that peak yet (signoff/pending, wake_peak_0v5).
