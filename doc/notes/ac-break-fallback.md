# Loop-gain benches: the 1 MH break and the operating-point fallback

## Failure

phase_margin_1v0 gave no value at ff in the landing CI of 8f2651a: the trim search in ac_1v0
found the 1.0 V rail at 2.49 V, with vin at 2.5 V.

## Cause

The trial's operating point failed gmin and source stepping, and ngspice fell back to its
transient operating point (optran in benches/trim_search.ctl: supplies ramped in 20 us, run to
1 ms). ac_1v0 and ac_0v5 break the loop with a 1 MH inductor from the feedback node's buffer to
the OTA input and drive that input through 1 F. In a transient the inductor carries no current
change in 1 ms, so the OTA input stayed at 0 V, the OTA drove the pass fully on, and the
fallback ended with the rail at vin. A nodeset on the break's nodes did not help (run folder
/work/runs/me/ac1old): the fallback, not Newton's start, made the state.

## Fix

The inductor is 1 nH and the injection capacitor 1 pF for every operating point, and the deck
sets them to 1 MH and 1 F just before the AC analysis (`alter`), and back before the next
operating point. The DC circuit is the same, and the fallback now closes the loop.

`signoff sim signoff/witra.toml ac_1v0 --corner tt,ss,ff` (run folder /work/runs/me/ac1d):
phase margin 64.9 to 74.4 degrees; ac_0v5 (/work/runs/me/ac5d): 71.3 to 73.1 degrees.
