# Model over temperature

`make sweep-temp` runs the real-number model alone at tt, vin 2.5 V and vka 1.2 V from 0 to
70 C, with the block benches run again at every temperature (extracted ref, ota and div,
schematic otherwise). On commit f5d5445 it failed at four temperatures out of fifteen. At
25 C benches/model/sequenced.sp gave no operating point. At 35, 50 and 65 C the model woke in
323.7, 313.5 and 288.5 us, while 30, 40, 45, 55 and 60 C gave 123 to 126 us. Both lie in the
model's bench and reader, not in the circuit. The reader is fixed, and the operating point at
25 C is still open.

## Long wakes at 35, 50 and 65 C

### Symptom

We ran 30, 35 and 40 C one at a time with the old reader
(`python3 scripts/model.py --local /work/runs/modeltemp/t35 --process tt --temp 35`, and
`local_run` without transistors at 30 and 40 C in /work/runs/modeltemp/t30 and t40). The
model gave 126.04, 323.70 and 126.04 us, as in the sweep. Every parameter at 35 C lies within
1 % of the mean of its neighbours but two. The 0.5 V start delay is 345 ns against 397 and
365 ns, which is worth 50 ns of wake. The discharge's set level was read at the rail at 35 and
40 C and from the ramp at 30 C, and only at 35 C did it land over the model's own peak.

| Figure | 30 C | 35 C | 40 C |
|---|---|---|---|
| 0.5 V peak in sequenced.sp | 0.522212 V | 0.522819 V | 0.523042 V |
| discharge set minus peak sample | +4.0 ns | -4.0 ns | -5.0 ns |
| rail at the set | 0.522212 V | 0.522819 V | 0.523041 V |
| DIS_RISE_RATIO read | 1.01549 (ramp) | 1.03407 (rail) | 1.03433 (rail) |
| set level with the model's vref (from ref.sp) | 0.513446 V | 0.522825 V | 0.522957 V |
| model wake | 126.04 us | 323.70 us | 126.04 us |

### Cause

The discharge comparator sets at the peak, because the sink itself ends the rise. The
crossing is interpolated, the peak is a sample of the 100 ns step, so the set lands a few ns
on either side of the peak's sample. discharge_levels took a set before the peak as a set on
the way up and read the level at the rail, which is then the peak itself. The model compares
the rail with that ratio times its own vref, which comes from ref.sp. At 35 C that vref was
6 uV above the one of sequenced.sp, so the set level sat 6 uV over the model's peak and the
discharge never set. The 0.5 V rail then fell from its peak at the 0.52 uA bleed alone, and
the window held power_good for about 200 us longer, with the 1.0 V rail bleeding down
meanwhile (1.0160 V at power_good). At 40 C the same reading passed only because ref.sp's vref
was 81 uV lower. The old tree at 50 C (/work/runs/modeltemp/old50) gave the same 313.5 us as
the sweep, with the set 11 ns before the peak's sample and its level 3.2 uV over the model's
peak. 65 C was not rerun on the old tree.

The transistors do not wake late. The whole-macro wake at 35 C (same run, extracted ref, ota
and div, schematic otherwise) gave 129.16 us, with 1.0261 V and 0.5102 V at power_good.

### Fix

A set counts as on the way up only when it comes before the peak and the rail there is more
than 0.1 mV (OVERSHOOT_V) under the peak. Otherwise the ramp's level is taken, kept 0.1 mV
under the peak, as for a set after the peak. This does not change the model's equations, and
the level still comes from ref.sp and sequenced.sp. A unit test covers a set 4 ns before the
peak at the peak's voltage.

Solver settings move these edges by some ns. In the reltol 1e-3 sweep described below the set
came 15 ns after the peak at 35 C, but 9 to 20 ns before it at 40, 60 and 70 C. There the old
reader would again have read the set at the rail, and its level would have stayed under the
model's peak (by 83 to 85 uV) only because ref.sp's vref happened to lie about 80 uV under
sequenced.sp's.

## No operating point at 25 C

### Symptom

At 25 C sequenced.sp stopped with "Too many iterations without convergence" (run
/work/runs/modeltemp/t25). Dynamic and true gmin stepping failed, and source stepping failed
at 95 % of the supplies. At 30 C the same deck needed source stepping, at 35 C dynamic gmin.

### Cause

The operating point is that of the powered-down macro, whose disabled OTAs and reference have
nodes at a few fA, and at reltol 1e-4 Newton does not settle them at 25 C. We tried the
following on op-only copies of the deck at 25 C (/work/runs/modeltemp/op25):

| Change | Operating point at 25 C |
|---|---|
| none | fails |
| itl1=1000, gminsteps=20, srcsteps=20, gmin=1e-13, gminfactor=3, klu, vntol 1e-3 or 1e-6, abstol 1e-11 | fails |
| rshunt 1e14 | converges, but moves the disabled OTAs' floating nodes (1.86 to 0.88 V) |
| transient operating point (`optran 1 1 1 100n 1m 20u`) | converges, but not at DC |
| reltol 1e-3, as in wake.sp | converges in dynamic gmin stepping, at the DC state of 30 C |

The transient operating point leaves the disabled OTAs' tails at 2.31 V instead of their DC 64
mV. Forced at 30 C, where the DC solve converges, it took 4.9 mV off the 0.5 V peak (0.5173
against 0.5222 V) and the over-voltage comparator no longer tripped
(/work/runs/modeltemp/dbg30). Run longer (to 1 s or 100 s) it did not converge at all. rshunt
1e14 sets those floating nodes itself, and wake.sp keeps 1e15, so the model would no longer
start from the transistors' state.

### Attempt kept for the record, then withdrawn

sequenced.sp was run at reltol 1e-3 at every temperature and corner (commit 2387707). At 30 C
that moved the 0.5 V peak by 6 uV and the 1.0 V peak by 0.15 mV, and every edge the model reads
by under 0.1 us (/work/runs/modeltemp/rel3). `make sweep-temp` then passed at all fifteen
temperatures, 25 C included (116.7 us, /work/runs/modeltemp/sweep.log), and `signoff sim
signoff/witra.toml model` gave 2.54 % at tt (119.79 against 122.91 us) and 1.00 % at ss (154.16
against 155.73 us) (/work/runs/modeltemp/model_CORNER_rel3). At ff, however, the transient of
sequenced.sp stopped 2.3 us in with "timestep too small" on vin, so the row gave no value there.
reltol went back to 1e-4, and 25 C is still open. A deck that solves its operating point at 1e-3
and its transient at 1e-4 (stop after 1 ns, `option reltol=1e-4`, resume) ran at ff and at 30 C
(/work/runs/modeltemp/hyb), but its 30 C edges matched the 1e-3 run and not the 1e-4 one, so we
could not show that the option took effect, and it was not adopted.

## The step between 25 and 30 C

In the reltol 1e-3 sweep the 0.5 V rail of sequenced.sp peaked at 0.5173 to 0.5176 V from 0 to
25 C and stayed under its over-voltage trip, while from 30 to 70 C it peaked at 0.5222 to 0.5230
V and tripped it. The model's wake therefore steps from 116.7 us at 25 C to 126.0 us at 30 C,
and the transistors step the same way: the whole-macro wake (`local_run` with transistors,
extracted ref, ota and div, schematic otherwise) gave 115.88 us at 25 C
(/work/runs/modeltemp/n25, with the 1e-3 deck, model 116.67 us), 122.91 us at 27 C
(model_tt_rel3) and 129.16 us at 35 C. The operating point at 25 C is the same DC state as at
30 C (OTA tail at 64 mV), so this is the circuit's own overshoot. The rail also reaches the lower
peak at 30 C when its OTA starts from a tail near vin, so the 0.5 V overshoot depends on the
disabled OTA's floating tail as well as on the temperature. This is a circuit matter, left as it
is and noted here for the loop's owners. Every wake stays well under 200 us.

## Results

`make sweep-temp` on commit 2d32fd0 (/work/runs/modeltemp/sweep2.log, model alone, extracted
ref, ota and div, schematic otherwise) passed at fourteen temperatures, with wakes of 116.7 to
126.0 us, and failed at 25 C on the operating point of sequenced.sp. The table is in
doc/datasheet.md.

`signoff sim signoff/witra.toml model --corner CORNER -j 1 --out /work/runs/modeltemp/model_CORNER`
on the same commit (extracted ref, ota and div, schematic otherwise):

| Corner | Trim code | Model | Transistors | model_wake_up |
|---|---|---|---|---|
| tt | 8 | 120.57 us | 122.91 us | 1.90 % |
| ss | 5 | 154.16 us | 155.73 us | 1.00 % |
| ff | 10 | 94.01 us | 93.22 us | 0.84 % |

## Open

- The operating point of sequenced.sp at 25 C and tt. A next try is a nodeset on the nodes that
  Newton left unsettled (the pass cells' shunt_gate and lim nodes), which moves only the start
  of the solve, checked against the DC state at 30 C and then at every corner and temperature.
- The 0.5 V overshoot's dependence on temperature and on the disabled OTA's floating tail, for
  the loop's owners.

## reltol 1e-3 again, on the later netlists

With the reduced extraction that keeps couplings of 1 fF and more (extracted-coupling.md) and
ovcmp's lower trips (pg-window-mismatch.md), the clean-clone CI of 4c0c821 ran sequenced.sp at
reltol 1e-4 and its transient stopped at ss with 'timestep too small' on vin at 10.3 us, 8.3 us
after ref_en rose, so model_wake_up and model_wake_predicted gave no value at ss and the planted
pass_1v0 fault could not be judged. A copy of that run's deck at reltol 1e-3 ran through at tt,
ss and ff, so the deck is at 1e-3 again, as wake.sp and the cycle bench are. With it, `signoff
sim signoff/witra.toml model --corner tt,ss,ff -j 3` on bbe2b77 gave model_wake_up 1.81 % at tt
(126.82 against 129.16 us), 1.44 % at ss (160.41 against 162.75 us) and 1.53 % at ff (100.26
against 101.82 us). The tt figure is the one the 1e-4 deck gave in the CI to the digits printed:
the model's wake moves in steps of the sequencer's clock. `make sweep-temp` was not run again
on these netlists, so whether 25 C now passes with them is not known.
