# The cycle's figures against the simulator's tolerance

The cycle deck runs at reltol 1e-3, and a whole-macro wake at tt with vin at 1.8 V once stalled
at that tolerance with a 100 ns print step (the tool notes record it). The wake's figures near
the power-good window hang on fractions of a millivolt, so we ran the same deck at 1e-4 to see
how far they move.

We copied the deck that `signoff sim signoff/witra.toml cycle --corner tt` wrote for the landed
netlists of c3b33c0 (ref, ota and div extracted, the rest schematic, trim code 8), changed only
its `.options` line to reltol=1e-4, and ran it with ngspice in /work/runs/me/rt4. It took 448 s
of one core against 254 s at 1e-3.

| Reading | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| power_good after en | 129.163 us | 129.162 us |
| 1.0 V rail at power_good | 1.02761 V | 1.02765 V |
| 0.5 V rail at power_good | 0.510919 V | 0.510919 V |
| 1.0 V rail, light load, before the step | 1.02450 V | 1.02454 V |
| 1.0 V rail, full load | 0.998602 V | 0.998589 V |
| 1.0 V rail, after the release | 1.02191 V | 1.02190 V |
| peak input current | 3.809 mA | 3.821 mA |

Every rail reading moves by 0.04 mV or less, and the wake by 1 ns, so the cycle stays at 1e-3.
The stall in the tool notes was a frozen reference that never raised ready, which the bench
already fails on; it is not a drift of the readings. The comparison was not repeated on the
soft-start netlists.
