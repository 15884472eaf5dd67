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
alone, and twelve of them needed source stepping. With the trim string of ref-trim-range.md the
dc bench at tt failed the same way on mismatch sample 7, at the search's first point.

### Cause

We looked for the cause in the circuit first. The node that Newton could not settle was pg_1v0
in the ff runs and the latch nodes of the 0.5 V enable shifter (xls5.a, xls5.b) in sample 7.
Both are positive-feedback loops, so each has a second DC state. gmin and source stepping carry
the whole macro through states where the latch's inputs are not yet decided, and the path folds
where the latch flips. The reference was not the cause. Its zero-current state has been gone
from DC since xrkick was added, and no node of the reference was marked in any failure.

| Copy of the ff deck, fresh op at each of the 16 codes | Codes that failed | Ops that needed source stepping |
|---|---|---|
| as landed | 11 | 12 |
| pgcmp hysteresis switch held off (xmn_switch gate at vss) | none | 3 |
| pgcmp hysteresis switch held on (gate at vka) | none | 4 |
| level shifter keepers opened, pgcmp as landed | none | 10 |
| both latches opened | none | 2 |
| nodesets on every latch node, circuit as landed | 12 | 8 |

Sample 7 at tt converged at once with either latch opened, and failed as landed. The decks are
in /work/runs/ref/opff and /work/runs/ref/s7. The latches are wanted, so they were not changed,
and nodesets on them moved the failure to another code instead of removing it.

### What was tried in the benches

- One dc sweep over all codes in place of the fresh operating points, with the trim pins driven
  from a swept source so that each point starts from the one before. It gave step at ff
  (33.3 mV, code 9), ac_0v5 at ff (63.6 deg, code 9) and all ten mismatch samples at tt. It
  failed on every dc run at ss: halfway between two codes both switches of a mux pair sit near
  mid-rail, neither conducts at ss, and the fresh solve that ngspice falls back to then fails on
  the latches. Raising vka by 0.4 V between codes, so that the switches conduct there, still
  failed at ss and at ff.
- An option with gmin stepping switched off (`optran 1 0 1 0 0 0`) passed one failing case and
  failed another. No option was kept.

### State

The trim search still solves each trial from scratch, because that form passes at ss, where
the sweep failed on every dc run. It now stops with an error line when a trial gives no
operating point, instead of going on with missing readings to a wrong code, and its rail check
accepts the wider range of the new trim string. signoff voids any run with an error line, so a
failed solve cannot pass as a figure.

With the new trim string this search gave the following (schematic, `signoff sim` of each bench;
ss and ff on a copy of the macro with witra_core wired to the vhi ports, /work/runs/ref/macro):

| Bench | tt | ss | ff |
|---|---|---|---|
| dc, 8 supply and temperature cases | not run (all 8 passed with the sweep) | all 8, code 5 | none, the trial at code 12 fails |
| dc, 10 mismatch samples at 27 C and 2.5 V | 9 of 10, sample 7 fails | | |
| step | | | none, the trial at code 12 fails |
| ac_0v5 | | | none, the trial at code 10 fails |

The ff failures moved from code 11 to codes 10 and 12 with the new string, and now void dc at
ff as well. The power-good window and the lockout then added two more hysteresis loops (ovcmp)
and one more shifter, so the macro holds eight latches.

### Fix

The cause is a second DC state, the latches' own, and the latches are wanted. We therefore keep
the circuit and let ngspice's transient operating point take over where gmin and source
stepping both fail: benches/trim_search.ctl sets `optran 1 1 1 100n 1m 20u`, which ramps the
supplies in 20 us and runs to 1 ms, long past the lag networks' 0.1 ms. The latches then settle
the way they do at power-up. A transient that ends short of DC would be a false operating
point, so every deck still voids its run when vref, the reference current or an enabled rail
is out of range, and the trim search stops at any trial without an operating point. With it,
`signoff sim signoff/witra.toml ac_0v5 --corner ff` gives 72.8 deg at code 9 (schematic), where
the fresh solve had failed at code 10.

## The soft start's switch and clamp, and a shunt capacitance

After the soft start gained its switch, tie, clamp and hold (softstart-hold-kick.md), the
clean-clone `.ci/run` of aaf189a (build/signoff/witra in /work/ci/witra) gave no value in nine
runs, each on a numerical stop: the cycle at ss and 70 C and repower at tt stopped on "timestep
too small" at 364 and 237 us; dc at ff, 0 C, 1.8 V, vka 1.26 V ended its full-load operating
point in the all-zero state after the transient fallback, and dc on two tt mismatch samples at
0 C and 3.3 V failed the fallback itself; window_0v5 stopped on a timestep at ib_pg in tt
sample 1 and on_events found no operating point in ff sample 7. The same netlists with a
slightly different clamp had run the cycle and repower through, so the stops track small
changes of the matrix, not a failure of the circuit.

Fix: the decks of dc, window_0v5, cycle and repower add `.options cshunt=1e-15`, 1 fF from every
node to ground, under every wire estimate of the netlists. With it, as a [spice] option of
signoff/witra.toml for a first try, each of the cases above ran (`signoff sim
signoff/witra.toml BENCH --corner C` with the case's --at and --samples, run folders
/work/runs/me/v3): cycle at ss 187.8 us and 1.78 % (at 70 C 166.7 us and 0.14 %, against
164.3 us and 0.11 % without the shunt on the earlier clamp), repower at tt 0.27 %, dc at ff
0 C 1.8 V 1.26 V 0.9990 V, dc tt samples 1 to 4 at 0 C and 3.3 V 0.994 to 1.009 V, window_0v5
tt samples 1 and 2. It is not global, because on_events with it stopped at ff on its nominal
run and on two of seven samples ("timestep too small ... trouble with node vin"): 1 fF beside
the input source's 1 ohm is a time constant of a femtosecond.

## on_events at ff, sample 7

In the clean-clone run of 2001142 on_events gave no value in ff mismatch sample 7 alone: the
trim search's trial at code 10 failed Newton, gmin and source stepping, and then the transient
fallback on "timestep too small". Attempts, each `signoff sim signoff/witra.toml on_events
--corner ff --samples 7` or 10 on a copy of the deck: reltol 1e-3 stopped the nominal ff run and
two samples on "timestep too small ... trouble with node vin" (/work/runs/me/v4/onev_ff); the
1 fF node shunt did the same (/work/runs/me/v3/onev); the fallback's supply ramp at 100 us in
place of 20 us, and `itl1=400` in the deck, each left sample 7 failing at the same point and ran
the others (/work/runs/me/v5/onD, /work/runs/me/v5/onE). The sample stays open in
signoff/pending; the cause was not found.

On the thick-oxide reference (ref-trim-crossings.md) the same sample gives a value, and so do
the other 29 at tt, ss and ff (`signoff sim signoff/witra.toml on_events --corner ff --samples
10` and `--corner tt,ss --samples 10`, run folders /work/runs/i18/x3/ev and /work/runs/i18/x5/ev):
0 us under either window, the longest over-voltage stretch 12.3 us (ss sample 1). The cause on
the earlier reference stays unknown.

## After a ramped fallback

The transient fallback ramps every supply in 20 us (`optran 1 1 1 100n 1m 20u` in
benches/trim_search.ctl). After such a fallback ngspice runs the next analysis of the deck with
every source still at the start of its ramp, unless the circuit is reset: an op returns 0 V
everywhere and a DC sweep gives 0 V at every point. The benches' range checks caught both on the
thick-oxide reference, whose operating points needed the fallback more often: dc.sp's full-load
point at 1.8 V (ss at 0 and 70 C, fast_mos_slow_passives at 70 C) and line.sp's sweep at full
load at tt. Copies of the failing runs are in /work/runs/i18/dcf (c.sp, two ops; d.sp, the same
with a reset) and /work/runs/i18/linef (e.sp, the fallback without a ramp).

dc.sp and line.sp therefore set their own fallback, after the trim search: the supplies are
stepped on instead of ramped, with a 1 us step instead of 100 ns, and the matrix is solved by
KLU. A reset before the full-load point also cured it, but every fresh full-load point then
needed the fallback in about a third of the runs, and the clean-clone CI's dc bench took 3905 s
and lost tt sample 6 to a fallback that stopped on its timestep. On the 59 dc runs at tt with
ten mismatch samples (`signoff sim signoff/witra.toml dc --corner tt --samples 10 -j 8`, run
folders /work/runs/i18/x7, x11 and x15):

| dc.sp | Runs with a fallback | CPU |
|---|---|---|
| Sparse 1.3, stepped fallback at 100 ns | 12 | 51 min |
| KLU, the same fallback | 11 | 37 min |
| KLU, stepped fallback at 1 us | 11 | 32.5 min |

Every figure of the three agreed to the digits that signoff prints. KLU stayed out of
fixture.inc: with it the step bench's light-load operating point at tt came back with the 1.0 V
rail at -0.44 V (/work/runs/i18/x13/step), and on_events took longer. A fallback stepped at
10 us stopped on its timestep in four of the 59 runs (/work/runs/i18/x8), and a no-load point
reached from the trim condition in one step of supplies and temperature needed the fallback more
often, not less (/work/runs/i18/x16).
