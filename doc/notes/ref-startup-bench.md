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
