# ON events: how long a rail leaves its window

witra_seq holds power_good through an over-voltage flag for 24 cycles (18.75 us) and drops it at
once when a rail falls below its window (witra_seq-ov-filter.md). benches/on_events.sp checks that
the ordinary events of ON stay inside both limits. It is a fixture deck like benches/step.sp:
the trim search, then the trimmed core with the reference and both rails enabled, no sequencer.

## Events

The run starts at the corner's vin, which ramps to 1.8 V in 20 us. From 40 us on:

| Time | Event |
|---|---|
| 40 us | vin 1.8 to 3.3 V in 1 us |
| 80 us | vin 3.3 to 1.8 V in 1 us |
| 120 us | 0.5 V rail 0 to 50 uA |
| 160 us | 0.5 V rail 50 to 0 uA |
| 200 us | 1.0 V rail 10 to 500 uA |
| 260 us | 1.0 V rail 500 to 10 uA |
| 320 us | 1.0 V rail 10 to 0 uA |
| 330 us | 1.0 V rail 0 to 500 uA |
| 390 us | 1.0 V rail 500 to 0 uA, run ends at 470 us |

Every load edge takes 100 ns. The load events run at 1.8 V, where the pass devices have the
least headroom. Both windows must be good before 40 us, or the run fails.

| Figure | Meaning |
|---|---|
| under_us | time either rail has pg low, its over flag low and its pgcmp output low, after 40 us |
| over_us | longest single stretch of either over flag, after 40 us (to the end if still high) |
| over_us_1v0, over_us_0v5 | the same for each rail |
| v1_high_pct, v1_low_pct, v5_high_pct, v5_low_pct | each rail's highest and lowest after 40 us against its value at 39 us |

pgcmp's output is part of the under condition because pg rises one pgwin delay after an over
flag clears, and those nanoseconds are not a rail below its window. The sequencer skips the same
gap (witra_seq-ov-filter.md).

The rows in signoff/witra.toml are under_us at most 0 and over_us at most 18.75 us, each at tt,
ss and ff and over ten mismatch samples at each of them. tests/test_on_events.py runs the
deck's measurement lines on flags and rails of known timing.

## Results on today's cells

`signoff sim signoff/witra.toml on_events --corner CORNER --samples 10 -j 1 --out
/work/runs/seq/on_events_CORNER`, one run per corner, each giving the nominal run and ten
mismatch samples (ref, ota and div extracted, every other cell from its schematic), on the
ovcmp as it was before its chatter fix (cmp-chatter.md). Every row was met.

| Corner | Trim codes | under_us | over_us, nominal | over_us, samples | Highest, 1.0 V and 0.5 V | Lowest, 1.0 V and 0.5 V |
|---|---|---|---|---|---|---|
| tt | 6 to 9 | 0 | 4.43 us (0.5 V) | 0 to 7.39 us (0.5 V, sample 4) | +1.46 to +1.77 %, +1.69 to +2.23 % | -2.23 to -2.59 %, -2.39 to -2.75 % |
| ss | 3 to 7 | 0 | 6.00 us (0.5 V) | 0 to 11.91 us (1.0 V, sample 2) | +1.39 to +1.64 %, +1.91 to +2.23 % | -2.38 to -2.83 %, -2.39 to -2.65 % |
| ff | 8 to 11 | 0 | 1.90 us (0.5 V) | 0 to 5.20 us (0.5 V, sample 7) | +1.69 to +1.91 %, +1.52 to +2.42 % | -2.24 to -2.49 %, -2.42 to -2.87 % |

The ranges run over the nominal run and the ten samples. One run took 72 s (ff) to 91 s (ss)
of one core on average, wall clock, with two runs side by side and other jobs on the machine,
so the 33 runs of CI cost about 45 core-minutes. The trim search takes about a third of it.

## What the bench shows

- Every over-voltage flag came from a step of vin. The flags start 3 to 7 us after the 1.8 to
  3.3 V step (the longest, 11.91 us, on the 1.0 V rail at ss, trim code 3) and about 2 us after
  the step back down (at most 2.07 us). Both steps couple into the pass devices' gates through
  C_z, so the rail rises either way before the loop recovers.
- No load release raised a flag in any run. The 1.0 V rail peaks at +1.4 to +1.9 % after a
  release and then only bleeds back, since it has no discharge yet. In a tt run of the first
  version of the deck (same events, other order) it was still +1.26 % above its value before the
  events 80 us after its release to zero, and +0.55 % 60 us after the release to 10 uA, so the
  next event starts from a raised rail. The 0.5 V rail's release peaked at +0.73 % there, under
  its discharge's set level.
- No rail went below its window. The deepest dip is -2.87 % of the 0.5 V rail (ff sample 1) and
  -2.83 % of the 1.0 V rail (ss sample 2), both at 1.8 V, against a pgcmp trip near -5 %.
- The longest flag leaves 6.8 us of the 18.75 us count. The 1.0 V rail's discharge of the other
  change will act on the same vin step and should shorten its flags, so the bench is to be run
  again once it lands.

## Failures met while building the bench

- ngspice reads `<` and `>` in a `let` as redirections. The first run stopped with "no such
  vector as 'under'", so the comparisons are written `lt` and `gt`.
- At reltol 1e-3 an ss mismatch sample stopped with 'timestep too small' at node vin at 27 us,
  just after the vin step, and the comparators' flags moved by up to 2 us against 1e-4. The
  events now run at 1e-4 with a 250 ns print step, and the deck fails when the transient ends
  early.
- The stretch loop first stopped on the measure that found no further rising crossing. signoff
  reads such a failed measure as a missing figure and gave no value for any row. The deck now
  counts the crossings on the samples and asks only for those that are there.
- An operating point taken at vin 1.8 V from the nodesets (made at 2.5 V) failed gmin and source
  stepping in one tt mismatch sample. The transient fallback left the reference dead and both
  rails near 0 V, and the deck failed as it should. The run now starts at the corner's own vin,
  where the trim search has just found the operating point, and ramps to 1.8 V.
