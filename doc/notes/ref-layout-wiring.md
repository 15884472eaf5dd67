# ref: extracted wiring slows the ready flag

## Failure

The first cut of the drawn reference had the MIMs at the far right of the resistor row, the
PMOS mirror row at the top of the cell and the ready detector at the right end of its rows. Its
extraction put 121 fF on the delay node (beside the 0.3 pF of xcdly), 103 fF on vhi and 113 fF on
amp_out, against no estimate on delay and 30 fF and 5 fF in the old ref.sp. At ss, ready rose
48.7 us after en against 38.7 us for the schematic (`scripts/sim.sh ss benches/startup.sp`,
extracted against schematic).

## Cause

Every track of a net runs from the channel at the left edge to that net's farthest device in the
row, and the channel line spans every row that the net reaches. The delay node ran across the
whole resistor row to xcdly, and vhi and amp_out climbed the full height of the cell to xmout.

## Fix

The MIMs, xrz and the top of the string are placed next to the channel, the PMOS mirror row lies
right above the resistors with xmout first, and the ready detector comes first in its two rows.
The delay node now carries 48 fF, vhi 67 fF and amp_out 86 fF.

## Remaining

The extracted cell still starts more slowly than the schematic, and ready now rises while vref
overshoots by about 2 %. Start-up after en at steady vka, code 8
(`scripts/sim.sh X benches/startup.sp` on netlist/ref.sp and on build/extracted/ref.spice):

| Corner | ready after en, schematic | extracted | vref at ready, schematic | extracted | final vref |
|---|---|---|---|---|---|
| tt | 21.3 us | 24.8 us | 0.504 V | 0.517 V | 0.506 V |
| ss | 38.7 us | 44.8 us | 0.541 V | 0.549 V | 0.540 V |
| ff | 10.2 us | 12.2 us | 0.476 V | 0.494 V | 0.483 V |

With en stepped at ss, vref on the extracted cell peaks at 0.550 V at the moment ready rises and
is within 0.05 % of its final value 15 us later, before the sequencer's 32-cycle wait after ready
ends. The reference_startup row (0.4 to 0.6 V) holds at all three corners and for both vka
ramps.
