# Operating points of the whole macro

Every operating point of the whole macro needed gmin stepping, and on some runs gmin and source
stepping both failed: at ff with vka 1.14 V, at 0 C and 3.3 V, and on one mismatch sample at
tt (`signoff run signoff/witra.toml` through `.ci/run`, schematic). The reference, the bias
sinks and the lag networks have nodes at a few nA, which leave the matrix near singular at the
start of Newton.

- A failed operating point leaves the deck without vectors, and the first trim search then
  treated the missing readings as above target and went on to a wrong code (code 9 where 10
  was right on that sample). signoff voids such a run on the error lines, and
  scripts/benchrun.py now fails any run whose log has an error line, so a command bench cannot
  pass a code that came from a failed operating point.
- Fix: benches/fixture.inc adds `.options rshunt=1e12 vntol=1e-4`. Every failing case above
  then converged. The tolerance matches reltol on a 1 V rail, and the shunt moved vout_1v0 by
  0.2 mV on the first failing case.
- The reference's dead state was a separate cause, fixed in the circuit (ref-dc-zero-state.md).

## Trim search at ff

`signoff sim signoff/witra.toml step --corner ff` and `... ac_0v5 --corner ff` still gave no
value after the options above (schematic). In both logs the trim search's trial at code 11
failed in gmin and source stepping, and the search went on with the readings missing. Fresh
operating points of the same deck at all 16 codes (27 C, 2.5 V, 1.2 V, ff) failed at code 11
alone, and ten of them needed source stepping. The dc bench at tt failed the same way on mismatch
sample 7, at the search's first point.

We looked for the cause in the circuit first. The node that Newton could not settle was pg_1v0
in the ff runs and the latch nodes of the 0.5 V enable shifter (xls5.a, xls5.b) in sample 7.
Both are positive-feedback loops, so each has a second DC state. gmin and source stepping carry
the whole macro through states where the latch's inputs are not yet decided, and the path folds
where the latch flips. The reference was not the cause. Its zero-current state has been gone
from DC since xrkick was added, and no node of the reference was marked in any failure.

| Run (fresh op per code, ff) | Codes that failed | Ops that needed source stepping |
|---|---|---|
| as landed | 11 | 12 of 16 |
| pgcmp hysteresis switch held off (xmn_switch gate at vss) | none | 3 of 16 |
| pgcmp hysteresis switch held on (gate at vka) | none | 4 of 16 |
| level shifter keepers opened, pgcmp as landed | none | 10 of 16 |
| both latches opened | none | 2 of 16 |
| nodesets on every latch node, circuit as landed | 12 | 8 of 16 |

Sample 7 at tt converged at once with either latch opened, and failed as landed. These were
experiments on copies of the netlists (/work/runs/ref/opff and /work/runs/ref/s7 hold the
decks). The latches are wanted, so they were not changed, and nodesets on them did not help.

- Fix in the benches: the trim search no longer solves a fresh operating point for each trial.
  benches/fixture.inc drives the trim pins from one swept source during the search, and
  benches/trim_search.ctl walks the code from 8 up to 15 and back down to 0 in one dc
  analysis, 0.1 code a point, then takes the code nearest to 1.0 V. Every point starts from the
  one before, so only the first point is solved from scratch. Each bit moves over the half code
  before its edge, so that no switch jumps between two points and the integer codes are exact.
- The search now stops with an error line when a point is missing, instead of reading an older
  plot.
- Result: step at ff gives a dip of 33.3 mV (trim code 9) and ac_0v5 at ff gives 63.6 deg
  (code 9), `signoff sim signoff/witra.toml step --corner ff` and `... ac_0v5 --corner ff`,
  schematic.

No new option was needed. The first point of the sweep and each bench's own operating point
are still fresh solves, and at ff they still reach the answer only through source stepping. A
change to the latches that keeps their hysteresis but lets the stepping pass would remove that
last risk, and belongs to pgcmp and lvlshift.
