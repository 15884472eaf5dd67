# ref: vref lifted by the Miller capacitor during a fast vka ramp

## Failure

With en tied high and vka ramped in 1 us, the buffer's gate node was pulled up with vka while the core was still off, and Cc carried the step onto vref. vref reached 0.6 V before the loop could act, and ready rose with vref_at_ready 0.546 V (sim.sh tt benches/startup.sp, schematic).

## Fix

vref is clamped to vss (xmclamp) until the start-up node shows that the core runs, and the buffer's gate is held at vka over the same time. The clamp draws no current when idle and none once released.

## Remaining

A 1 us ramp still overshoots to about 0.77 V after the clamp releases, because vka keeps rising faster than the buffer can slew. vref is back within 1 % before ready rises (vref_at_ready 0.498 V at tt, 0.527 V at ss, 0.524 V at ff), and the rails are still disabled at that time.
