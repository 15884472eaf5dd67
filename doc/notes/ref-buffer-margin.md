# ref: vref buffer phase margin

## Failure

The first Miller compensation (0.5 pF with a 0.32 Mohm nulling resistor) left 36 degrees of loop phase margin with 1 pF on vref and 24 degrees with 3 pF (loop broken at the feedback tap, ac at tt, schematic). The enable transient overshot to 0.53 V.

## Fix

Cc was raised to 0.95 pF and the nulling resistor to 1.3 Mohm. Phase margin is now 86 degrees with 1 pF and 63 degrees with 3 pF at tt, and 71 and 50 degrees at ff (schematic). We keep the load on vref below 2 pF. The cost is a slower start, because the buffer slews at about 60 mV/us (tail current over Cc), which sets most of the ready delay.
