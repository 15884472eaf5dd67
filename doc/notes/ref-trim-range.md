# ref: trim range and step

The buffer regulates the selected tap of the rhigh string to the core voltage, so code k sets
vref = vcore / f_k, where f_k is the fraction of the string below tap k. The taps now sit on a
geometric law, vref = 0.5 V x 1.024^(k - 7.5) for the tt core, so every code moves the 1.0 V
rail by 2.4 % of its own value. The typical part lies halfway between codes 7 and 8, which
puts the middle of the range on the middle of the 16 codes. The ready tap moved from 85 % to
90 % of vref, because the ready comparator needs its tap above tap0, which is now at 86.5 %.

## Failure

The landed string stepped 1.25 % of 0.5 V per code from -10 % (code 0) to +8.75 % (code 15)
around code 8. That range did not cover the slow corner plus three sigma of mismatch.

We measured the untrimmed rail at code 8, at the search's own conditions (27 C, vin 2.5 V,
vka 1.2 V), with `signoff sim signoff/witra.toml dc --corner tt --samples 10 --at vdd=2.5
--at temp=27` and `... dc --corner ss,ff --samples 0 --at vdd=2.5 --at temp=27 --at vka=1.2`
(schematic, landed string):

| Case | Untrimmed vout_1v0 | Code chosen |
|---|---|---|
| tt (vka 1.14 and 1.26 V) | 0.998 and 1.002 V | 8 |
| ss | 1.065 V (+6.5 %) | 3 |
| ff | 0.954 V (-4.6 %) | 12 |
| 10 mismatch samples at tt | mean 1.004 V, sigma 30.2 mV | 4 to 12 |

Three sigma of mismatch is 9.1 %. On top of the corners the rail can sit at +15.6 % (ss) or
-13.7 % (ff), so the trim must scale vref by 0.865 to 1.158. At 1.25 % a step that needs 24
codes.

## Fix

With four bits, codes 1 to 14 are the usable range, 13 steps. Steps of 2.4 % centred on code
7.5 reach 0.857 to 1.167, so the three-sigma cases land on codes 1.4 and 13.7 and round to 1
and 14, each with about 0.85 of a code to spare before 0 or 15. A step of 1.5 %, the largest
that the accuracy budget assumed, would cover only 4.7 sigma of corners and mismatch together
(about +10 % and -10 %).

Half a step is now 12 mV on the 1.0 V rail, against 7.5 mV in the accuracy budget, which brings
the budget's total to 40 mV against the 40 mV row. The other items of that budget are well above
what the schematic shows. With the landed step the trimmed rail stayed within 0.993 to 1.004 V
over vin, vka, temperature and load at every corner, so about 6 mV came from sources other than
the step. With the new step the expected worst case is about 18 mV.

Result with the new string, same commands (schematic). These runs used the dc-sweep form of
the trim search tried in bench-convergence.md, which picks the same nearest code as the binary
search.

| Case | vout_1v0 at code 8 | Code chosen | Trimmed vout_1v0 |
|---|---|---|---|
| tt | 1.012 V | 7 | 0.988 V |
| ss | 1.078 V | 5 | 1.004 V |
| ff | | 9 (step and ac_0v5 at ff) | 0.990 V (step at ff, 3.3 V, 70 C) |
| 10 mismatch samples at tt | 0.963 to 1.067 V, sigma 30.5 mV | 5 to 10 | 0.988 to 1.010 V |

The dc run at ff stopped at the first point of the trim sweep, so it gave no code there, and
with the binary search every dc run at ff stops at its trial of code 12 (bench-convergence.md).

## Consequences

- vout_untrimmed is read at code 8, which is now half a step above the typical part. Its
  three-sigma figure moves from 1.095 V to 1.108 V and misses the 0.9 to 1.1 V stretch row.
  The spread itself did not change (sigma 30.2 and 30.5 mV).
- The trimmed 0.5 V rail also carries the larger half step, 6 mV instead of 3.1 mV. Its static
  budget in ota-offset.md grows from 9.4 mV to 12.3 mV (2.5 %), which is above the 2 % that the
  plan allows for static error and under the 3 % row. Over the samples it stayed within 0.494
  to 0.508 V.
- vref spans 0.40 V (ff, code 0) to 0.64 V (ss, code 15). The range checks in
  benches/ref_trim.sp and in the trim search were widened to match.

The step was later narrowed to 1.58 % with a smaller mismatch spread (ref-trim-step.md).
