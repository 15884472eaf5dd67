# Mismatch run of the wake

`make mismatch-wake` runs the cycle bench, the whole macro from enable through power_good, a
10 to 500 uA step on the 1.0 V rail and its release, over ten fixed-seed mismatch samples at each
locked corner, outside CI. Each sample runs its own trim search on its own draw. The reference,
the 1.0 V OTA and its divider are simulated from their extracted layout, every other cell from
its schematic.

## Run

`signoff sim crossings/witra.toml cycle --corner tt,ss,ff --samples 10 -j 3` (the command of
`make mismatch-wake` with three jobs), on the netlists of commit 7963f60, which the later
commits up to aaf189a leave as they are for this bench; run folder /work/runs/me/mw_cycle,
2026-12-22. Thirty samples and the three nominal runs. The reference has changed since, to the
thick-oxide CTAT diode of doc/notes/ref-trim-crossings.md, and this run was not repeated on it.

Columns: the trim code the sample chose, the wake (en to power_good), the worst rail error at
power_good, the worst rail error settled at light load, the 1.0 V rail's highest point from
enable to the load step, the highest of either rail over the same span, either rail's highest
after the load release (all against 1.000 and 0.500 V), and the lowest of power_good from its
first rise until en falls, as a fraction of vka.

| Run | Code | Wake | At power_good | Settled | 1.0 V peak | Either rail's wake peak | Release peak | power_good held |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 137.0 us | 0.79 % | 0.88 % | +0.79 % | +1.39 % | +1.94 % | 1.00 |
| tt 1 | 7 | 145.6 us | 1.55 % | 1.38 % | +1.32 % | +3.17 % | +2.44 % | 1.00 |
| tt 2 | 8 | 137.8 us | 0.16 % | 0.85 % | -0.05 % | +1.04 % | +1.28 % | 1.00 |
| tt 3 | - | no value | | | | | | |
| tt 4 | 7 | 144.0 us | 0.80 % | 0.88 % | +0.81 % | +2.22 % | +1.92 % | 1.00 |
| tt 5 | 8 | 149.5 us | 1.29 % | 1.24 % | +1.17 % | +3.83 % | +2.29 % | 1.00 |
| tt 6 | 6 | 131.5 us | 0.46 % | 1.44 % | -0.03 % | +0.56 % | +1.04 % | 1.00 |
| tt 7 | 8 | 157.3 us | 1.12 % | 1.11 % | +1.06 % | +4.00 % | +2.41 % | 1.00 |
| tt 8 | 9 | 160.4 us | 0.96 % | 1.11 % | +0.99 % | +3.15 % | +2.07 % | 1.00 |
| tt 9 | 8 | 157.3 us | 1.07 % | 1.15 % | +1.15 % | +3.42 % | +2.19 % | 1.00 |
| tt 10 | 6 | 158.1 us | 0.39 % | 0.69 % | +0.13 % | +2.99 % | +1.21 % | 1.00 |
| ss | 4 | 187.8 us | 1.78 % | 1.77 % | +1.10 % | +1.78 % | +2.45 % | 1.00 |
| ss 1 | 3 | 179.9 us | 1.98 % | 1.97 % | +1.54 % | +2.00 % | +2.85 % | 1.00 |
| ss 2 | 4 | 191.7 us | 0.62 % | 1.34 % | +0.12 % | +1.35 % | +1.80 % | 1.00 |
| ss 3 | 4 | 176.8 us | 1.16 % | 1.32 % | +1.07 % | +1.18 % | +2.28 % | 1.00 |
| ss 4 | 3 | 191.7 us | 0.40 % | 1.15 % | +0.84 % | +1.10 % | +2.16 % | 1.00 |
| ss 5 | 4 | 177.6 us | 2.12 % | 1.88 % | +1.48 % | +2.28 % | +2.70 % | 1.00 |
| ss 6 | 2 | 177.6 us | 0.31 % | 1.20 % | +0.17 % | +0.32 % | +1.34 % | 1.00 |
| ss 7 | 4 | 186.2 us | 1.90 % | 1.80 % | +1.18 % | +2.31 % | +2.77 % | 1.00 |
| ss 8 | 5 | 195.6 us | 0.61 % | 1.75 % | +1.37 % | +1.37 % | +2.70 % | 1.00 |
| ss 9 | 4 | 190.9 us | 0.96 % | 1.62 % | +1.38 % | +1.51 % | +2.65 % | 1.00 |
| ss 10 | 2 | 187.0 us | 0.66 % | 0.70 % | +0.22 % | +0.70 % | +1.53 % | 1.00 |
| ff | 11 | 113.5 us | 0.94 % | 0.48 % | +0.66 % | +2.32 % | +1.54 % | 1.00 |
| ff 1 | 10 | 113.5 us | 1.03 % | 0.67 % | +0.88 % | +2.72 % | +1.78 % | 1.00 |
| ff 2 | 12 | 104.9 us | 1.82 % | 1.49 % | +1.69 % | +3.10 % | +2.72 % | 1.00 |
| ff 3 | 11 | 102.6 us | 0.34 % | 1.25 % | +0.33 % | +1.71 % | +1.20 % | 1.00 |
| ff 4 | 10 | 108.8 us | 0.49 % | 0.91 % | +0.50 % | +2.08 % | +1.41 % | 1.00 |
| ff 5 | 11 | 115.9 us | 1.36 % | 0.86 % | +1.05 % | +3.34 % | +1.90 % | 1.00 |
| ff 6 | 9 | 110.4 us | 0.19 % | 1.32 % | +0.29 % | +1.62 % | +1.01 % | 1.00 |
| ff 7 | 11 | 118.2 us | 1.10 % | 1.06 % | +1.08 % | +3.39 % | +2.09 % | 1.00 |
| ff 8 | - | no value | | | | | | |
| ff 9 | 11 | 118.2 us | 0.50 % | 0.90 % | +0.54 % | +2.11 % | +1.41 % | 1.00 |
| ff 10 | 9 | 119.0 us | 0.24 % | 1.10 % | +0.02 % | +2.00 % | +0.85 % | 1.00 |

## What it shows

- No sample took the 1.0 V rail past 1.04 V: its highest point in the wake was +1.69 % (ff 2).
  The sample of nine at ff that overshot to 1.084 V on the landing of c3b33c0 came from a
  different build (the open-loop wake, before the soft start and the narrower trim); whether
  any seed here is that sample's was not checked.
- No sample woke in more than 200 us: the slowest was 195.6 us (ss 8).
- power_good stayed high from its first rise to the end of every sample, through the load step
  and its release.
- Every error at power_good is within the 3 % of wake_rails. One sample is past the 2 % of the
  margin row, which the cycle holds at the locked corners only: 2.12 % (ss 5); the next is
  1.98 % (ss 1).
- Missed, and not covered by any row: the 0.5 V rail rises past its 3 % range while it wakes in
  eight samples, up to +4.00 % (tt 7), before it settles; the column "either rail's wake peak"
  above +3 % is the 0.5 V rail in each of them. The nominal runs peak at +1.4 to +2.3 %. This is
  listed in signoff/pending (wake_peak_0v5).
- Two samples gave no value, and are kept as misses: tt 3, whose operating point failed gmin and
  source stepping in the cycle deck ("The operating point could not be simulated
  successfully"), and ff 8, whose transient stopped on a timestep at 103.9 us ("Timestep too
  small"). Both were run again after the cycle deck took its 1 fF node shunt
  (doc/notes/bench-convergence.md; `signoff sim crossings/witra.toml cycle --corner tt --samples
  3` and `--corner ff --samples 8`, run folders /work/runs/me/mw2_tt and /work/runs/me/mw2_ff):
  ff 8 then ran, code 12, wake 120.6 us, 0.54 % at power_good, 0.85 % settled, 1.0 V peak
  +0.58 %, either rail's wake peak +2.19 %, release peak +1.45 %, power_good held; tt 3 failed
  its operating point again.
- The inrush, a stretch figure that gates nothing, passed its 5 mA in ff 6 (5.22 mA here, 5.23
  mA in the rerun with the shunt, where ff 2 read 5.01 mA).

The rows of crossings/witra.toml on this run: wake_up_mismatch, wake_rails_mismatch,
wake_peak_1v0_mismatch, release_peak_mismatch, pg_held_mismatch and function_mismatch each
printed "not measured: 2 of 30 runs gave no value" for the two samples above; every value they
did read is within its limit.
