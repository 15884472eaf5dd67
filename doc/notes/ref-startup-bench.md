# ref: startup bench passed a reference that never raised ready

## Failure

When ready never rose in a case, benches/startup.sp printed vref at 1.2 ms as vref_at_ready.
A reference that runs but never raises ready then lands inside the 0.4 to 0.6 V row and passes
reference_startup, although the sequencer would wait in REF for ever. The row only failed on a
dead core because signoff allowed t_ready to fail (may_fail).

## Fix

Each case that never raises ready now prints an ERROR line and the deck exits 1, like the other
decks, so the run gives no figure and the row fails. vref_at_ready is printed only at a real
ready edge.

| Run (tt, schematic) | Result |
|---|---|
| `signoff sim signoff/witra.toml startup --corner tt` | vref_at_ready 0.458 to 0.505 V over the three cases |
| the same on a copy with tests/faults/ref_startup_cut.patch applied | no value, "ERROR: ready never rose" in all three cases |

The patch still applies to netlist/ref.sp without change. may_fail must be removed from the
startup bench in signoff/witra.toml.

## The planted start-up fault gave no value

CI of commit 9d4f9eb failed the ref_startup_cut fault: with the injector cut, every case of
startup.sp stopped with 'ready never rose', so reference_startup gave no value instead of a
failing one, and signoff does not count a run that gives no value as a catch. The bench now
tells the two ways in which ready can stay low. A dead reference prints its output at the end
of the run (1.2 ms) as vref_at_ready, the value the sequencer would read if it moved on; it is
below the row's 0.4 V, so the row fails with a figure (6.86e-05 V at tt on a patched copy,
`signoff sim signoff/witra.toml startup --corner tt`). A reference that runs but never raises
ready still stops the bench with an error, since its output would sit inside the row. The ready
crossing is measured only once ready has reached half of vka, so that a dead reference leaves
no failed measure, which signoff also reads as no value. The clean bench gives 0.458 to
0.516 V at tt as before.

## The fault on the drawn reference

In the clean-clone CI of f5d5445 the planted start-up fault was not caught: the patch removed
xmkick from ref.sp only, and with ref drawn signoff simulates its extraction, which then no
longer matched the patched schematic, so reference_startup gave no value at any corner instead
of a failing one. The patch now removes xmkick from layout/core.py as well, and the fault's
build (`make extract`) draws and extracts the cell again before the bench runs.

With the injector cut from the drawn cell, the 1 ms vka ramp case at ss then stopped with
'timestep too small' on its rail node, so the row still had no value at ss. startup.sp now adds
a 1e15 ohm shunt on every node. On a patched checkout `signoff sim signoff/witra.toml startup
--corner ss` then failed the row with 1.4e-05 V (6.8e-05 V at tt and 3.0e-04 V at ff), and on the clean tree the three corners gave the
same figures as the CI of f5d5445 (0.460 to 0.599 V). The whole faults check was not run again.
