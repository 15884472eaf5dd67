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
