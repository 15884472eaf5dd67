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

A first mend kept the inductor at 1 nH for every operating point and set it to 1 MH only before
the AC analysis. ngspice computes an operating point again before AC, and where that one also
fell back to the transient (ac_0v5 at ff, /work/runs/me/v1/ac5), it ran with the 1 MH inductor
and the loop read -300 dB.

The benches now break the loop by voltage injection: a source in series from the feedback node
to the OTA input, 0 V at DC and 1 V at AC. It carries no DC current, so every operating point,
the fallback's too, is the closed loop's own, and the loop gain is -v(feedback)/v(OTA input).
The gates behind the source (the OTA input and the soft start's clamp) are high-impedance
against the divider's 250 kohm well past the crossover, which is what the injection needs. The
block loop benches (benches/blocks/ldo_*_ac.sp, run by make crossings) changed the same way and
lost their dummy OTA, since the real gates now load the feedback node.

`signoff sim signoff/witra.toml ac_1v0 --corner tt,ss,ff` (run folder /work/runs/me/v2ac1,
reference, OTA and divider extracted): phase margin 64.8 to 74.3 degrees, 64.8 at ff where the
inductor break gave 64.9; ac_0v5 (/work/runs/me/v2ac5): 71.3 to 73.1 degrees.
